import math
import os
import re
import shutil

import pytest

from revrail import datasheet, records
from revrail.data import MeasurementError
from revrail.datasheet import (dc_figures, enable_figures, line_figures, operating_figures, psrr_figures,
                               read_electrical, read_limits, read_values_csv, render, summarize, write_electrical)
from revrail.records import CORNERS, DatasheetError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))
LIMITS = os.path.join(ROOT, "signoff", "ldo.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "ldo.toml")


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


def limits():
    """The locked limits with the project's own rows, as the datasheet reads them."""
    found = read_limits(LIMITS)
    found["spec"] = found["spec"] + read_limits(CONFIG)["spec"]
    return found


def document(tmp_path, template, rows=None, runs=None):
    pending = tmp_path / "pending"
    pending.write_text("datasheet     the datasheet is not written\n")
    crossings = tmp_path / "crossings.md"
    crossings.write_text("# Corner crossings\n\n## Summary\n\nAll 46 results pass or are recorded.\n\n## ldo_bias_dc\n")
    runs = runs or [{"run": "tt/dc", "bench": "dc", "corner": "tt", "command": "signoff sim", "view": "extracted"}]
    return render(template, rows or case_rows(), runs, limits(), str(pending), str(crossings), str(tmp_path))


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


# power-down

# settle_us, ioff_ua, vout_off_mv and toff_us of each corner's enable runs at 0.1 and 10 mA
ENABLE_CASES = {
    "tt": {1e-4: (2.5, 0.0018, 5.0, 0.42), 1e-2: (2.9, 0.0017, 5.0, 0.25)},
    "ss_cold": {1e-4: (4.5, 0.0002, 3.4, 0.40), 1e-2: (4.9, 0.0003, 62.0, 0.26)},
    "ff_hot": {1e-4: (1.4, 1.2, 4.0, 0.38), 1e-2: (1.8, 1.1, 4.0, 0.19)},
}


def enable_logs(folder, corner, text=None):
    logs = {}
    for load, (settle, ioff, vout_off, toff) in ENABLE_CASES[corner].items():
        path = folder / f"{corner}_{load:g}.log"
        path.write_text(text or f"settle_us = {settle}\nvfinal_v = 1.0002\nioff_ua = {ioff}\n"
                                f"vout_off_mv = {vout_off}\ntoff_us = {toff}\n")
        logs[load] = str(path)
    return logs


def enable_rows(tmp_path):
    return summarize({corner: enable_figures(enable_logs(tmp_path, corner)) for corner in CORNERS})


def test_enable_figures_by_load_and_corner(tmp_path):
    rows = by_key(enable_rows(tmp_path))
    # the shutdown current is the larger of the two runs at each corner
    assert rows["ioff"].values == {"tt": 0.0018, "ss_cold": 0.0003, "ff_hot": 1.2}
    settle = rows["enable_settle_10m"]
    assert (settle.least, settle.typical, settle.greatest) == (1.8, 2.9, 4.9)
    assert rows["vout_off_100u"].values == {"tt": 5.0, "ss_cold": 3.4, "ff_hot": 4.0}
    assert rows["discharge_10m"].values == {"tt": 0.25, "ss_cold": 0.26, "ff_hot": 0.19}


def test_power_down_table_names_its_rows(tmp_path):
    text = document(tmp_path, "{{table:electrical:powerdown}}\n\nOff at ss_cold, {{value:ioff:ss_cold}}.\n",
                    enable_rows(tmp_path))
    rows = [
        "| Start-up time from en, within 2 % | 10 mA, supply up | 1.80 | 2.90 | 4.90 | us | at most 20 | enable |",
        # the shutdown current is limited at tt alone, so 1.2 uA at ff_hot is no miss
        "| Shutdown current | en low, 50 pF alone on vout | 0.0003 | 0.0018 | 1.2000 | uA | at most 1 at tt |",
        "| Output with en low | supply ramp, and power-down from 10 mA | 4.0 | 5.0 | 62.0 | mV | at most 50, missed at ss_cold |",
    ]
    for row in rows:
        assert row in text
    assert "| Discharge time to 50 mV | from 0.1 mA | 0.38 | 0.42 | 0.42 | us |  | enable |" in text
    assert "Off at ss_cold, 0.0003 uA." in text


def test_garbled_or_missing_enable_figure_fails(tmp_path):
    with pytest.raises(MeasurementError):
        enable_figures(enable_logs(tmp_path, "tt", "settle_us = 2.5\nioff_ua = 0.0O18\nvout_off_mv = 5.0\n"
                                                   "toff_us = 0.42\n"))
    with pytest.raises(MeasurementError):
        enable_figures(enable_logs(tmp_path, "tt", "settle_us = 2.5\nioff_ua = 0.0018\nvout_off_mv = 5.0\n"))
    with pytest.raises(MeasurementError):
        enable_figures({load: str(tmp_path / "none.log") for load in (1e-4, 1e-2)})


def run_log(path, vg, vsw):
    path.write_text(f"vout_v = 1.0002\nvg_v = {vg}\nvsd1_v = 0.21\nvsd5_v = 0.33\nvsd7_v = 0.57\nvsw_v = {vsw}\n")
    return str(path)


def test_supply_switch_drop_at_10_ma(tmp_path):
    drops = {"tt": 0.068, "ss_cold": 0.079, "ff_hot": 0.059}
    values = read_values_csv(os.path.join(CASES, "datasheet_values.csv"))
    by_corner = {}
    for corner in CORNERS:
        by_corner[corner] = dc_figures(values, corner)
        by_corner[corner].update(operating_figures(run_log(tmp_path / f"{corner}_light.log", 1.05, 0.001),
                                                   run_log(tmp_path / f"{corner}_heavy.log", 1.2, drops[corner])))
    rows = summarize(by_corner)
    assert by_key(rows)["gate_margin_10m"].values["tt"] == pytest.approx(0.25)
    text = document(tmp_path, "{{table:electrical:dc}}\n\nAt ss_cold {{value:vsw_10m:ss_cold}}.\n", rows)
    assert "| Drop across the supply switch | 10 mA | 0.059 | 0.068 | 0.079 | V |  | dc |" in text
    assert "At ss_cold 0.079 V." in text


def test_garbled_operating_point_fails(tmp_path):
    light = run_log(tmp_path / "light.log", 1.05, 0.001)
    heavy = tmp_path / "heavy.log"
    run_log(heavy, 1.2, "0.07x")
    with pytest.raises(MeasurementError):
        operating_figures(light, str(heavy))
    heavy.write_text(heavy.read_text().replace("vsw_v = 0.07x\n", ""))
    with pytest.raises(MeasurementError):
        operating_figures(light, str(heavy))


def test_enable_runs_at_every_corner():
    runs = [run for run in datasheet.planned_runs() if run.bench == "enable"]
    assert sorted(run.name for run in runs) == sorted(f"{corner}/enable" for corner in CORNERS)


def test_enable_plot_names_its_runs(tmp_path):
    (tmp_path / "datasheet").mkdir()
    (tmp_path / "datasheet" / "enable.png").write_bytes(b"")
    runs = [{"run": f"{corner}/enable", "bench": "enable", "corner": corner, "command": "signoff sim",
             "view": "extracted"} for corner in CORNERS]
    text = document(tmp_path, "{{figure:enable}}\n", runs=runs)
    assert "![enable](datasheet/enable.png)" in text
    assert "Runs tt/enable, ss_cold/enable, ff_hot/enable, with ldo_ea, ldo_div and ldo_trim extracted" in text


def test_template_asks_only_for_known_figures():
    with open(os.path.join(ROOT, "doc", "datasheet.template.md")) as handle:
        template = handle.read()
    groups = {figure.group for figure in datasheet.FIGURES.values()}
    for kind, argument in re.findall(r"\{\{([a-z]+):([^{}]*)\}\}", template):
        if kind == "value":
            key, _, which = argument.partition(":")
            assert key in datasheet.FIGURES and which in ("min", "typ", "max", *CORNERS), argument
        elif kind == "table" and argument.startswith("electrical:"):
            assert argument.split(":")[1] in groups, argument
        elif kind == "figure":
            assert argument in datasheet.PLOTS_MADE or argument == "bursts", argument
    assert "{{table:electrical:powerdown}}" in template and "{{figure:enable}}" in template
