import math
import os
import shutil

import pytest

from revrail import datasheet, records
from revrail.data import MeasurementError
from revrail.datasheet import (dc_figures, line_figures, psrr_figures, read_electrical, read_limits, read_values_csv,
                               render, summarize, write_electrical)
from revrail.records import CORNERS, DatasheetError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))
LIMITS = os.path.join(ROOT, "signoff", "ldo.limits.toml")


def case_rows():
    values = read_values_csv(os.path.join(CASES, "datasheet_values.csv"))
    return summarize({corner: dc_figures(values, corner) for corner in CORNERS})


def by_key(rows):
    return {row.figure.key: row for row in rows}


def test_min_typical_max_in_both_orders():
    rows = by_key(case_rows())
    # ss_cold is lowest and ff_hot highest at 0.1 mA, the other way round at 10 mA
    light, heavy = rows["vout_100u"], rows["vout_10m"]
    assert (light.least, light.typical, light.greatest) == (1.0001, 1.0002, 1.0005)
    assert (heavy.least, heavy.typical, heavy.greatest) == (0.9995, 0.9997, 0.9999)
    offset = rows["vos_10m"]
    assert (offset.least, offset.typical, offset.greatest) == (-0.311, -0.161, -0.068)


def test_mismatch_bounds_give_mean_and_sigma():
    rows = by_key(case_rows())
    assert rows["error_mean_100u"].values == pytest.approx({"tt": 0.1, "ss_cold": 0.0, "ff_hot": 0.4})
    assert rows["error_3sigma_100u"].values == pytest.approx({"tt": 6.6, "ss_cold": 6.6, "ff_hot": 6.7})
    assert rows["error_worst_10m"].values == pytest.approx({"tt": 7.0, "ss_cold": 6.9, "ff_hot": 7.3})
    assert rows["load_regulation"].values == pytest.approx({"tt": -0.5, "ss_cold": -0.2, "ff_hot": -1.0})


@pytest.mark.parametrize("tt", [1.0, 5.0, 9.0])
def test_tt_is_always_typical(tt):
    figures = {"tt": {"iq_100u": tt}, "ss_cold": {"iq_100u": 4.0}, "ff_hot": {"iq_100u": 6.0}}
    (row,) = summarize(figures)
    assert row.typical == tt
    assert row.least == min(tt, 4.0)
    assert row.greatest == max(tt, 6.0)


def test_line_regulation_over_the_supply_range():
    figures = line_figures(read_values_csv(os.path.join(CASES, "datasheet_line_values.csv")), "tt")
    # vout falls 40 uV at 0.1 mA and rises 48 uV at 10 mA from 1.7 to 1.95 V
    assert figures["line_regulation_100u"] == pytest.approx(-0.16, abs=1e-9)
    assert figures["line_regulation_10m"] == pytest.approx(0.192, abs=1e-9)
    with pytest.raises(DatasheetError):
        line_figures(read_values_csv(os.path.join(CASES, "datasheet_line_values.csv")), "ss_cold")


def test_figure_missing_at_a_corner_fails():
    with pytest.raises(DatasheetError):
        summarize({"tt": {"iq_100u": 90.0}, "ff_hot": {"iq_100u": 120.0}})
    with pytest.raises(DatasheetError):
        summarize({"tt": {"iq": 90.0}, "ss_cold": {"iq": 60.0}, "ff_hot": {"iq": 120.0}})


def test_garbled_and_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        read_values_csv(os.path.join(CASES, "datasheet_values_garbled.csv"))
    with pytest.raises(DatasheetError):
        read_values_csv(str(tmp_path / "values.csv"))
    header_only = tmp_path / "header.csv"
    header_only.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError):
        read_values_csv(str(header_only))
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("name,value\nregulates,1.0\n")
    with pytest.raises(DatasheetError):
        read_values_csv(str(wrong))


def test_row_absent_from_values_fails(tmp_path):
    lines = open(os.path.join(CASES, "datasheet_values.csv")).read().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("iq,ss_cold")) + "\n")
    values = read_values_csv(str(path))
    with pytest.raises(DatasheetError):
        dc_figures(values, "ss_cold")


def test_sample_count_is_checked(tmp_path):
    text = open(os.path.join(CASES, "datasheet_values.csv")).read().replace("of 30 samples", "of 29 samples")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        dc_figures(read_values_csv(str(path)), "tt")


def test_psrr_at_three_frequencies():
    figures = psrr_figures(os.path.join(CASES, "psrr_first_order.dat"))
    # 60 dB less the zero at 100 kHz: 10 log10(1 + (f / 100 kHz)^2)
    assert figures["psrr_10k"] == pytest.approx(60 - 10 * math.log10(1.01), abs=1e-4)
    assert figures["psrr_100k"] == pytest.approx(60 - 10 * math.log10(2), abs=1e-4)
    assert figures["psrr_1M"] == pytest.approx(60 - 10 * math.log10(101), abs=1e-4)


def test_psrr_data_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError) as missing:
        psrr_figures(str(tmp_path / "psrr.dat"))
    assert "missing" in str(missing.value)
    lines = open(os.path.join(CASES, "psrr_first_order.dat")).readlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path = tmp_path / "psrr.dat"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError) as garbled:
        psrr_figures(str(path))
    assert "unparsed" in str(garbled.value)


def test_table_round_trip(tmp_path):
    rows = case_rows()
    path = tmp_path / "electrical.csv"
    write_electrical(rows, str(path))
    assert path.read_text().startswith("# generated by make datasheet")
    again = by_key(read_electrical(str(path)))
    assert again["vout_10m"].values == by_key(rows)["vout_10m"].values
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(path.read_text().replace("0.9999", "0.99x9"))
    with pytest.raises(DatasheetError):
        read_electrical(str(garbled))
    with pytest.raises(DatasheetError):
        read_electrical(str(tmp_path / "none.csv"))


def document(tmp_path, template, rows=None):
    pending = tmp_path / "pending"
    pending.write_text("datasheet     the datasheet is not written\n")
    crossings = tmp_path / "crossings.md"
    crossings.write_text("# Corner crossings\n\n## Summary\n\nAll 46 results pass or are recorded.\n\n## ldo_bias_dc\n")
    runs = [{"run": "tt/dc", "bench": "dc", "corner": "tt", "command": "signoff sim", "view": "extracted"}]
    return render(template, rows or case_rows(), runs, read_limits(LIMITS), str(pending), str(crossings),
                  str(tmp_path))


def test_render_fills_placeholders(tmp_path):
    text = document(tmp_path, "Typical {{value:vout_100u:typ}}, worst {{value:iq_100u:max}}.\n\n"
                              "{{table:electrical:dc}}\n\n{{table:crossings}}\n\n{{table:pending}}\n")
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by make datasheet")
    assert "Typical 1.0002 V, worst 124.0 uA." in text
    assert "| Output voltage | 0.1 mA | 1.0001 | 1.0002 | 1.0005 | V | 0.985 to 1.015 |" in text
    assert "| Output error, \\|mean\\| + 3 sigma | 10 mA, 30 samples | 6.90 | 7.00 | 7.30 | mV |" in text
    # the quiescent current is limited at tt alone, so 124 uA at ff_hot is no miss
    assert "| at most 120 at tt | dc |" in text
    assert "All 46 results pass or are recorded." in text and "ldo_bias_dc" not in text
    assert "| `datasheet` | the datasheet is not written |" in text


def test_render_marks_a_miss(tmp_path):
    rows = case_rows()
    by_key(rows)["iq_100u"].values["tt"] = 130.0
    text = document(tmp_path, "{{table:electrical:dc}}\n", rows)
    assert "at most 120 at tt, missed at tt" in text


@pytest.mark.parametrize("template", ["{{table:nothing}}", "{{value:vout_100u:median}}", "{{value:nothing:typ}}",
                                      "{{figure:step}}", "{{colour:red}}", "{{value:vout_100u}"])
def test_render_refuses_what_it_cannot_fill(tmp_path, template):
    with pytest.raises(DatasheetError):
        document(tmp_path, template)


def test_a_missed_limit_still_counts_as_measured():
    lines = open(os.path.join(CASES, "crossings", "loop_refused.log")).read().splitlines()[:-1]
    assert not records.measured(lines)
    missed = ["dc ff_hot iload=0.0001: iq_ua=123.99",
              "row iq, missed on the schematic: 123.991 uA (at most 120) at ff_hot iload=0.0001",
              "Not a sign-off. Schematic of ldo_bias, ldo_comp, ldo_pass, ldo_div; runs in build/datasheet/ff_hot/dc/spec"]
    assert records.measured(missed)
    assert not records.measured(missed[:-1])
    assert not records.measured(missed[:1] + missed[2:])


def test_view_comes_from_the_netlists(tmp_path):
    run = datasheet.Run("tt/dc", "dc", "tt")
    netlists = tmp_path / "tt" / "dc" / "netlists"
    netlists.mkdir(parents=True)
    with pytest.raises(DatasheetError):
        datasheet.view_of(run, str(tmp_path))
    (netlists / "ldo_ea.spice").write_text("")
    (netlists / "ldo_div.spice").write_text("")
    with pytest.raises(DatasheetError):
        datasheet.view_of(run, str(tmp_path))
    (netlists / "ldo_trim.spice").write_text("")
    assert datasheet.view_of(run, str(tmp_path)) == "extracted"
    shutil.rmtree(netlists)
    netlists.mkdir()
    for cell in ("ldo_ea", "ldo_div", "ldo_trim"):
        (netlists / f"{cell}.schematic.spice").write_text("")
    assert datasheet.view_of(run, str(tmp_path)) == "schematic"


def test_drawn_area_needs_a_passing_lvs(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"lvs": {"status": "pass"}}, "figures": {"ldo_ea.area_um2": 6798.7}}')
    assert datasheet.drawn_area(str(path), "ldo_ea") == 6798.7
    with pytest.raises(DatasheetError):
        datasheet.drawn_area(str(path), "ldo_div")
    path.write_text('{"checks": {"lvs": {"status": "fail"}}, "figures": {"ldo_ea.area_um2": 6798.7}}')
    with pytest.raises(DatasheetError):
        datasheet.drawn_area(str(path), "ldo_ea")
    path.write_text('{"checks": {}')
    with pytest.raises(DatasheetError):
        datasheet.drawn_area(str(path), "ldo_ea")


def test_every_run_has_its_own_folder_and_one_core():
    runs = datasheet.planned_runs()
    assert len({run.name for run in runs}) == len(runs)
    for run in runs:
        words = run.command("build/datasheet")
        assert words[words.index("-j") + 1] == "1"
        assert words[words.index("--out") + 1] == os.path.join("build/datasheet", run.name)
    assert all(run.corner in CORNERS for run in runs if run.bench != "lvs")
