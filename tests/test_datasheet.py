import csv
import math
import os
import re
import shutil

import pytest

from revrail import datasheet, records
from revrail.data import MeasurementError
from revrail.datasheet import (BLOCK_VIEWS, DRAWN, ENABLE_CODES, LOADS, block_rows, dc_figures, enable_figures,
                               line_figures, operating_figures, psrr_figures, read_block, read_blocks,
                               read_electrical, read_limits, read_values_csv, render, summarize, write_blocks,
                               write_electrical)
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
    return render(template, rows or case_rows(), runs, limits(), str(pending), str(crossings), str(tmp_path),
                  project=ROOT)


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
    # with every block drawn, signoff names no view in the row
    drawn = [missed[0], "row iq, missed: 131.198 uA (at most 120) at ff_hot iload=0.0001",
             "Not a sign-off. Configured netlists; runs in build/datasheet/ff_hot/dc/spec"]
    assert records.measured(drawn)
    assert not records.measured(drawn[:1] + ["row iq, not measured: 1 of 1 runs gave no value"] + drawn[2:])


def test_view_comes_from_the_netlists(tmp_path):
    run = datasheet.Run("tt/dc", "dc", "tt")
    netlists = tmp_path / "tt" / "dc" / "netlists"
    netlists.mkdir(parents=True)
    with pytest.raises(DatasheetError):
        datasheet.view_of(run, str(tmp_path))
    for cell in DRAWN[:-1]:
        (netlists / f"{cell}.spice").write_text("")
    with pytest.raises(DatasheetError):
        datasheet.view_of(run, str(tmp_path))
    (netlists / f"{DRAWN[-1]}.spice").write_text("")
    assert datasheet.view_of(run, str(tmp_path)) == "extracted"
    # a stray schematic beside the extracted netlists leaves the view unknown
    (netlists / "ldo_ea.schematic.spice").write_text("")
    with pytest.raises(DatasheetError):
        datasheet.view_of(run, str(tmp_path))
    shutil.rmtree(netlists)
    netlists.mkdir()
    for cell in DRAWN:
        (netlists / f"{cell}.schematic.spice").write_text("")
    assert datasheet.view_of(run, str(tmp_path)) == "schematic"


def test_block_view_comes_from_its_own_netlist(tmp_path):
    block = read_block("ldo_comp", ROOT)
    run = datasheet.block_run(block, "extracted", "tt")
    netlists = tmp_path / "blocks" / "ldo_comp" / "extracted" / "tt" / "netlists"
    netlists.mkdir(parents=True)
    with pytest.raises(DatasheetError):
        datasheet.view_of(run, str(tmp_path))
    (netlists / "ldo_comp.spice").write_text("")
    assert datasheet.view_of(run, str(tmp_path)) == "extracted"
    (netlists / "ldo_comp.schematic.spice").write_text("")
    with pytest.raises(DatasheetError):
        datasheet.view_of(run, str(tmp_path))
    (netlists / "ldo_comp.spice").unlink()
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
    runs = datasheet.planned_runs(ROOT)
    assert len({run.name for run in runs}) == len(runs)
    for run in runs:
        for schematic in (False, True):
            words = run.command("build/datasheet", schematic=schematic)
            assert words[words.index("-j") + 1] == "1"
            assert words[words.index("--out") + 1] == os.path.join("build/datasheet", run.name)
    assert all(run.corner in CORNERS for run in runs if run.bench != "lvs")

    by_name = {run.name: run for run in runs}
    assert by_name["ss_cold/line"].command("build/datasheet") == [
        "signoff", "sim", "signoff/ldo.toml", "dc", "--corner", "ss_cold", "--samples", "0", "--at", "vdd=1.7,1.95",
        "--out", "build/datasheet/ss_cold/line", "-j", "1"]
    assert by_name["tt/enable"].command("build/datasheet", schematic=True)[-1] == "--schematic"
    assert sorted(run.name for run in runs if run.bench == "lvs") == sorted(DRAWN + ("ldo",))
    assert by_name["ldo"].command("build/datasheet") == [
        "signoff", "run", "signoff/ldo_macro.toml", "--only", "lvs", "--out", "build/datasheet/ldo", "-j", "1"]

    # the macro's flat extraction is never swapped for the schematic
    for corner in CORNERS:
        for bench in ("loop", "step"):
            run = by_name[f"macro/{corner}/{bench}"]
            assert not run.block
            wanted = ["signoff", "sim", "signoff/ldo_macro.toml", bench, "--corner", corner,
                      "--out", f"build/datasheet/macro/{corner}/{bench}", "-j", "1"]
            assert run.command("build/datasheet", schematic=True) == wanted
    assert by_name["ldo_bias"].command("build/datasheet") == [
        "signoff", "run", "signoff/ldo_bias.toml", "--only", "lvs", "--out", "build/datasheet/ldo_bias", "-j", "1"]

    # every block at every corner in both views, each view fixed whatever --schematic says
    assert sum(1 for run in runs if run.block) == len(DRAWN) * len(BLOCK_VIEWS) * len(CORNERS)
    for cell in DRAWN:
        bench = read_block(cell, ROOT).bench
        for view in BLOCK_VIEWS:
            for corner in CORNERS:
                run = by_name[f"blocks/{cell}/{view}/{corner}"]
                wanted = ["signoff", "sim", f"signoff/{cell}.toml", bench, "--corner", corner,
                          "--out", f"build/datasheet/blocks/{cell}/{view}/{corner}", "-j", "1"]
                if view == "schematic":
                    wanted.append("--schematic")
                assert run.command("build/datasheet") == wanted
                assert run.command("build/datasheet", schematic=True) == wanted

    # the runs with mismatch samples start first
    sampled = [index for index, run in enumerate(runs) if run.bench == "dc" and run.kind != "line"]
    assert sampled == list(range(len(sampled)))


# power-down

# settle_us, ioff_ua, vout_off_mv and toff_us of each corner's enable runs by code and load
ENABLE_CASES = {
    "tt": {
        (0, 1e-4): (2.5, 0.0012, 5.0, 0.42), (0, 1e-2): (2.9, 0.0017, 5.0, 0.25),
        (15, 1e-4): (2.6, 0.0021, 4.1, 0.40), (15, 1e-2): (3.1, 0.0020, 4.1, 0.24),
        (16, 1e-4): (2.5, 0.0011, 5.2, 0.41), (16, 1e-2): (2.9, 0.0012, 5.0, 0.26),
        (31, 1e-4): (2.7, 0.0013, 4.0, 0.39), (31, 1e-2): (3.0, 0.0014, 4.0, 0.23),
    },
    "ss_cold": {
        (0, 1e-4): (4.5, 0.0002, 3.4, 0.40), (0, 1e-2): (4.9, 0.0003, 3.5, 0.26),
        (15, 1e-4): (4.4, 0.0005, 3.3, 0.41), (15, 1e-2): (4.8, 0.0004, 3.3, 0.27),
        (16, 1e-4): (4.6, 0.0002, 3.4, 0.40), (16, 1e-2): (5.0, 0.0002, 62.0, 0.25),
        (31, 1e-4): (4.3, 0.0004, 3.2, 0.39), (31, 1e-2): (4.7, 0.0004, 3.3, 0.26),
    },
    "ff_hot": {
        (0, 1e-4): (1.4, 1.2, 4.0, 0.38), (0, 1e-2): (1.8, 1.1, 4.0, 0.19),
        (15, 1e-4): (1.5, 1.3, 3.9, 0.37), (15, 1e-2): (1.7, 1.4, 3.9, 0.20),
        (16, 1e-4): (1.3, 1.0, 4.1, 0.36), (16, 1e-2): (1.6, 1.0, 4.1, 0.18),
        (31, 1e-4): (1.4, 1.1, 3.8, 0.38), (31, 1e-2): (1.9, 1.2, 3.8, 0.19),
    },
}


def enable_log(path, code, settle, ioff, vout_off, toff):
    path.write_text(f"code = {code}\nsettle_us = {settle}\nvfinal_v = 1.0002\nioff_ua = {ioff}\n"
                    f"vout_off_mv = {vout_off}\ntoff_us = {toff}\n")
    return str(path)


def enable_logs(folder, cases):
    return {(code, load): enable_log(folder / f"code{code}_{load:g}.log", code, *figures)
            for (code, load), figures in cases.items()}


def enable_rows(tmp_path):
    return summarize({corner: enable_figures(enable_logs(tmp_path, ENABLE_CASES[corner])) for corner in CORNERS})


def test_enable_figures_by_code_load_and_corner(tmp_path):
    rows = by_key(enable_rows(tmp_path))
    # each code's shutdown current is the larger of its two loads, whichever that is
    assert rows["ioff_code0"].values == {"tt": 0.0017, "ss_cold": 0.0003, "ff_hot": 1.2}
    assert rows["ioff_code15"].values == {"tt": 0.0021, "ss_cold": 0.0005, "ff_hot": 1.4}
    assert rows["ioff_code16"].values == {"tt": 0.0012, "ss_cold": 0.0002, "ff_hot": 1.0}
    assert rows["ioff_code31"].values == {"tt": 0.0014, "ss_cold": 0.0004, "ff_hot": 1.2}
    assert rows["ioff"].values == {"tt": 0.0021, "ss_cold": 0.0005, "ff_hot": 1.4}
    # the rest are the worst code at each load
    assert rows["enable_settle_100u"].values == {"tt": 2.7, "ss_cold": 4.6, "ff_hot": 1.5}
    settle = rows["enable_settle_10m"]
    assert (settle.least, settle.typical, settle.greatest) == (1.9, 3.1, 5.0)
    assert rows["vout_off_100u"].values == {"tt": 5.2, "ss_cold": 3.4, "ff_hot": 4.1}
    assert rows["vout_off_10m"].values == {"tt": 5.0, "ss_cold": 62.0, "ff_hot": 4.1}
    assert rows["discharge_100u"].values == {"tt": 0.42, "ss_cold": 0.41, "ff_hot": 0.38}
    assert rows["discharge_10m"].values == {"tt": 0.26, "ss_cold": 0.27, "ff_hot": 0.20}


@pytest.mark.parametrize("first, last", [(2.0, 6.0), (6.0, 2.0)])
def test_enable_takes_the_worst_code_in_either_order(tmp_path, first, last):
    cases = {(code, load): (3.0, 0.001, 4.0, 0.3) for code in ENABLE_CODES for load in LOADS}
    cases[(ENABLE_CODES[0], 1e-2)] = (first, first / 1e3, first, first / 10)
    cases[(ENABLE_CODES[-1], 1e-2)] = (last, last / 1e3, last, last / 10)
    figures = enable_figures(enable_logs(tmp_path, cases))
    assert figures["enable_settle_10m"] == 6.0 and figures["vout_off_10m"] == 6.0
    assert figures["discharge_10m"] == pytest.approx(0.6)
    assert figures["enable_settle_100u"] == 3.0
    assert figures["ioff"] == pytest.approx(0.006)
    assert figures[f"ioff_code{ENABLE_CODES[0]}"] == pytest.approx(max(first / 1e3, 0.001))
    assert figures[f"ioff_code{ENABLE_CODES[-1]}"] == pytest.approx(max(last / 1e3, 0.001))


def test_power_down_table_names_its_rows(tmp_path):
    text = document(tmp_path, "{{table:electrical:powerdown}}\n\nOff at ss_cold, {{value:ioff:ss_cold}}.\n",
                    enable_rows(tmp_path))
    rows = [
        "| Start-up time from en, within 2 % | 10 mA, supply up | 1.90 | 3.10 | 5.00 | us | at most 20 | enable |",
        # the shutdown current is limited at tt alone, so 1.4 uA at ff_hot is no miss
        "| Shutdown current | en low, worst code | 0.0005 | 0.0021 | 1.4000 | uA | at most 1 at tt |",
        "| Shutdown current | en low, code 0 | 0.0003 | 0.0017 | 1.2000 | uA | at most 1 at tt |",
        "| Shutdown current | en low, code 15 | 0.0005 | 0.0021 | 1.4000 | uA | at most 1 at tt |",
        "| Shutdown current | en low, code 16 | 0.0002 | 0.0012 | 1.0000 | uA | at most 1 at tt |",
        "| Shutdown current | en low, code 31 | 0.0004 | 0.0014 | 1.2000 | uA | at most 1 at tt |",
        "| Output with en low | supply ramp, and power-down from 10 mA | 4.1 | 5.0 | 62.0 | mV | at most 50, missed at ss_cold |",
    ]
    for row in rows:
        assert row in text
    assert "| Discharge time to 50 mV | from 0.1 mA | 0.38 | 0.42 | 0.42 | us |  | enable |" in text
    assert "Off at ss_cold, 0.0005 uA." in text
    order = [text.index(f"| en low, {condition} |") for condition in ("worst code", "code 0", "code 15", "code 16",
                                                                        "code 31")]
    assert order == sorted(order)


def test_shutdown_current_at_tt_misses_on_one_code(tmp_path):
    cases = {corner: dict(ENABLE_CASES[corner]) for corner in CORNERS}
    cases["tt"][(31, 1e-4)] = (2.7, 1.3, 4.0, 0.39)
    rows = summarize({corner: enable_figures(enable_logs(tmp_path, cases[corner])) for corner in CORNERS})
    text = document(tmp_path, "{{table:electrical:powerdown}}\n", rows)
    assert "| Shutdown current | en low, code 31 | 0.0004 | 1.3000 | 1.3000 | uA | at most 1 at tt, missed at tt |" in text
    assert "| Shutdown current | en low, worst code | 0.0005 | 1.3000 | 1.4000 | uA | at most 1 at tt, missed at tt |" in text
    assert "| Shutdown current | en low, code 16 | 0.0002 | 0.0012 | 1.0000 | uA | at most 1 at tt |" in text


def test_missing_code_fails(tmp_path):
    logs = enable_logs(tmp_path, ENABLE_CASES["tt"])
    for load in LOADS:
        del logs[(31, load)]
    with pytest.raises(DatasheetError) as missing:
        enable_figures(logs)
    assert "code 31" in str(missing.value)
    logs = enable_logs(tmp_path, ENABLE_CASES["tt"])
    del logs[(15, 1e-2)]
    with pytest.raises(DatasheetError):
        enable_figures(logs)
    # a run that left no post log
    logs = enable_logs(tmp_path, ENABLE_CASES["tt"])
    logs[(0, 1e-4)] = str(tmp_path / "none.log")
    with pytest.raises(MeasurementError):
        enable_figures(logs)


def test_run_at_the_wrong_code_fails(tmp_path):
    logs = enable_logs(tmp_path, ENABLE_CASES["tt"])
    enable_log(tmp_path / "wrong.log", 16, 2.5, 0.0011, 5.2, 0.41)
    logs[(15, 1e-4)] = str(tmp_path / "wrong.log")
    with pytest.raises(MeasurementError) as wrong:
        enable_figures(logs)
    assert "code 16, not 15" in str(wrong.value)


@pytest.mark.parametrize("text", [
    "code = 15\nsettle_us = 2.5\nioff_ua = 0.0O18\nvout_off_mv = 5.0\ntoff_us = 0.42\n",
    "code = 15\nsettle_us = 2.5\nioff_ua = 0.0018\nvout_off_mv = 5.0\n",
    "settle_us = 2.5\nioff_ua = 0.0018\nvout_off_mv = 5.0\ntoff_us = 0.42\n",
    "code = 15\nsettle_us = 2.5\nioff_ua = 0.0018\nioff_ua = 0.0019\nvout_off_mv = 5.0\ntoff_us = 0.42\n",
])
def test_garbled_or_missing_enable_figure_fails(tmp_path, text):
    logs = enable_logs(tmp_path, ENABLE_CASES["tt"])
    (tmp_path / "garbled.log").write_text(text)
    logs[(15, 1e-2)] = str(tmp_path / "garbled.log")
    with pytest.raises(MeasurementError):
        enable_figures(logs)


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
    runs = [run for run in datasheet.planned_runs(ROOT) if run.bench == "enable"]
    assert sorted(run.name for run in runs) == sorted(f"{corner}/enable" for corner in CORNERS)
    # signoff names each point of the sweep by its code, then its load
    assert datasheet.bench_folder("build/datasheet", "tt", "enable", 1e-4, 15) == \
        "build/datasheet/tt/enable/spec/enable/tt_code_15_iload_0.0001"
    assert datasheet.bench_folder("build/datasheet", "ff_hot", "enable", 1e-2, 0) == \
        "build/datasheet/ff_hot/enable/spec/enable/ff_hot_code_0_iload_0.01"
    assert datasheet.bench_folder("build/datasheet", "tt", "loop", 1e-2) == \
        "build/datasheet/tt/loop/spec/loop/tt_iload_0.01"


def test_enable_plot_names_its_runs(tmp_path):
    (tmp_path / "datasheet").mkdir()
    (tmp_path / "datasheet" / "enable.png").write_bytes(b"")
    runs = [{"run": f"{corner}/enable", "bench": "enable", "corner": corner, "command": "signoff sim",
             "view": "extracted"} for corner in CORNERS]
    text = document(tmp_path, "{{figure:enable}}\n", runs=runs)
    assert "![enable](datasheet/enable.png)" in text
    assert "Runs tt/enable, ss_cold/enable, ff_hot/enable, with every block extracted from its layout." in text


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
    assert "{{table:blocks}}" in template
    for cell in DRAWN:
        assert f"`layout/{cell}.tcl`" in template and f"]({cell}_layout.png)" in template, cell
        assert os.path.isfile(os.path.join(ROOT, "doc", f"{cell}_layout.png")), cell
    assert "{{table:macro}}" in template and "{{table:pins}}" in template
    assert "`layout/ldo.tcl`" in template and "](ldo_layout.png)" in template
    assert os.path.isfile(os.path.join(ROOT, "doc", "ldo_layout.png"))


# each block's own row

BLOCK_CASES = {row: os.path.join(CASES, f"datasheet_block_{row}.csv")
               for row in ("output_error", "phase_margin", "startup", "undershoot")}


def blocks():
    return [read_block(cell, ROOT) for cell in DRAWN]


def write_block_runs(root):
    """Run folders of the block runs, each with its corner's lines of the case and the netlist of its view."""
    for block in blocks():
        with open(BLOCK_CASES[block.row], newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader)
            lines = list(reader)
        for view in BLOCK_VIEWS:
            netlist = "schematic" if view == "schematic" else "layout"
            for corner in CORNERS:
                folder = datasheet.block_run(block, view, corner).folder(str(root))
                os.makedirs(os.path.join(folder, "spec"))
                os.makedirs(os.path.join(folder, "netlists"))
                name = f"{block.cell}.schematic.spice" if view == "schematic" else f"{block.cell}.spice"
                open(os.path.join(folder, "netlists", name), "w").close()
                with open(os.path.join(folder, "spec", "values.csv"), "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(header)
                    writer.writerows(line for line in lines
                                     if line[1].split()[0].rstrip(",") == corner and line[4] == netlist)


def test_every_block_has_one_bench_and_one_row():
    found = {block.cell: (block.bench, block.row, block.loads, block.samples) for block in blocks()}
    assert found == {
        "ldo_bias": ("startup", "startup", LOADS, 0),
        "ldo_ea": ("dc", "output_error", LOADS, 30),
        "ldo_comp": ("loop", "phase_margin", LOADS, 0),
        "ldo_pass": ("step", "undershoot", (), 0),
        "ldo_div": ("dc", "output_error", LOADS, 30),
        "ldo_trim": ("loop", "phase_margin", LOADS, 0),
        "ldo_en": ("startup", "startup", LOADS, 0),
    }


def test_block_configuration_that_is_not_one_bench_and_row_fails(tmp_path):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    config = open(os.path.join(ROOT, "signoff", "ldo_comp.toml")).read()
    limits = open(os.path.join(ROOT, "signoff", "ldo_comp.limits.toml")).read()
    (signoff / "ldo_comp.limits.toml").write_text(limits)
    (signoff / "ldo_comp.toml").write_text(config)
    assert read_block("ldo_comp", str(tmp_path)).row == "phase_margin"
    (signoff / "ldo_comp.toml").write_text(config + '\n[[bench]]\nname = "step"\ndeck = "benches/step.sp"\n')
    with pytest.raises(DatasheetError):
        read_block("ldo_comp", str(tmp_path))
    (signoff / "ldo_comp.toml").write_text(config)
    (signoff / "ldo_comp.limits.toml").write_text(limits.replace('cell = "ldo_comp"', 'cell = "ldo_trim"'))
    with pytest.raises(DatasheetError):
        read_block("ldo_comp", str(tmp_path))
    (signoff / "ldo_comp.limits.toml").write_text(limits.replace('figure = "loop.pm_deg"', 'figure = "step.pm_deg"'))
    with pytest.raises(DatasheetError):
        read_block("ldo_comp", str(tmp_path))
    with pytest.raises(DatasheetError):
        read_block("ldo_nothing", str(tmp_path))


def test_block_rows_known_answer(tmp_path):
    write_block_runs(tmp_path)
    rows = {(row.cell, row.condition, row.view): row for row in block_rows(str(tmp_path), blocks())}
    assert len(rows) == 2 * (2 * 6 + 1)
    # |mean| + 3 sigma is the larger magnitude of the two bounds, whichever bound that is
    assert rows[("ldo_ea", "0.1 mA, 30 samples", "schematic")].values == {"tt": 6.7, "ss_cold": 6.6, "ff_hot": 7.1}
    assert rows[("ldo_ea", "0.1 mA, 30 samples", "extracted")].values == {"tt": 7.1, "ss_cold": 6.9, "ff_hot": 7.5}
    assert rows[("ldo_div", "10 mA, 30 samples", "schematic")].values == {"tt": 7.0, "ss_cold": 6.9, "ff_hot": 7.3}
    assert rows[("ldo_div", "10 mA, 30 samples", "extracted")].values == {"tt": 7.4, "ss_cold": 7.2, "ff_hot": 15.6}
    assert rows[("ldo_comp", "10 mA", "extracted")].values == {"tt": 108.5, "ss_cold": 109.9, "ff_hot": 107.3}
    assert rows[("ldo_trim", "0.1 mA", "schematic")].values == {"tt": 99.6, "ss_cold": 105.1, "ff_hot": 92.3}
    assert rows[("ldo_bias", "10 mA, 10 us supply ramp", "schematic")].values == \
        {"tt": 3.45, "ss_cold": 5.40, "ff_hot": 2.60}
    assert rows[("ldo_en", "0.1 mA, 10 us supply ramp", "extracted")].values == \
        {"tt": 3.20, "ss_cold": 5.10, "ff_hot": 2.36}
    assert rows[("ldo_pass", "0.1 to 10 mA in 1 us", "extracted")].values == \
        {"tt": 34.1, "ss_cold": 42.6, "ff_hot": 29.5}
    assert rows[("ldo_pass", "0.1 to 10 mA in 1 us", "schematic")].unit == "mV"
    assert rows[("ldo_comp", "0.1 mA", "schematic")].row == "phase_margin"


def test_block_table_round_trip_and_render(tmp_path):
    write_block_runs(tmp_path / "runs")
    (tmp_path / "datasheet").mkdir()
    path = tmp_path / "datasheet" / "blocks.csv"
    write_blocks(block_rows(str(tmp_path / "runs"), blocks()), str(path))
    assert path.read_text().startswith(datasheet.TABLE_HEADLINE + "\ncell,row,condition,unit,view,tt,ss_cold,ff_hot\n")
    assert len(read_blocks(str(path))) == 26
    text = document(tmp_path, "{{table:blocks}}\n")
    lines = [line for line in text.splitlines() if line.startswith("| ldo_")]
    assert lines[:2] == [
        "| ldo_bias | `startup` | 0.1 mA, 10 us supply ramp | schematic | 3.12 | 5.02 | 2.31 | us | at most 20 |",
        "| ldo_bias | `startup` | 10 mA, 10 us supply ramp | schematic | 3.45 | 5.40 | 2.60 | us | at most 20 |",
    ]
    assert "| Block | Row | Conditions | View | tt | ss_cold | ff_hot | Unit | Limit |" in text
    assert "| ldo_comp | `phase_margin` | 0.1 mA | extracted | 100.7 | 105.9 | 93.7 | deg | at least 45 |" in lines
    assert "| ldo_pass | `undershoot` | 0.1 to 10 mA in 1 us | schematic | 33.4 | 41.8 | 28.9 | mV | at most 100 |" in lines
    assert ("| ldo_div | `output_error` | 10 mA, 30 samples | extracted | 7.40 | 7.20 | 15.60 | mV "
            "| at most 15, missed at ff_hot |") in lines
    assert "| ldo_div | `output_error` | 10 mA, 30 samples | schematic | 7.00 | 6.90 | 7.30 | mV | at most 15 |" in lines
    # blocks in the drawn order, the schematic before the extracted
    order = [(line.split(" | ")[0][2:], line.split(" | ")[3]) for line in lines]
    assert order == [(cell, view) for cell in DRAWN for view in BLOCK_VIEWS
                     for _ in range(1 if cell == "ldo_pass" else 2)]


def test_block_table_missing_or_extra_row_fails(tmp_path):
    write_block_runs(tmp_path / "runs")
    (tmp_path / "datasheet").mkdir()
    path = tmp_path / "datasheet" / "blocks.csv"
    with pytest.raises(DatasheetError):
        document(tmp_path, "{{table:blocks}}\n")
    write_blocks(block_rows(str(tmp_path / "runs"), blocks()), str(path))
    whole = path.read_text().splitlines()
    path.write_text("\n".join(line for line in whole
                               if not line.startswith('ldo_en,startup,"10 mA, 10 us supply ramp",us,extracted,')) + "\n")
    assert len(path.read_text().splitlines()) == len(whole) - 1
    with pytest.raises(DatasheetError):
        document(tmp_path, "{{table:blocks}}\n")
    path.write_text("\n".join(whole + [whole[-1]]) + "\n")
    with pytest.raises(DatasheetError):
        document(tmp_path, "{{table:blocks}}\n")
    path.write_text("\n".join(whole).replace("108.5", "10x.5") + "\n")
    with pytest.raises(DatasheetError):
        read_blocks(str(path))
    path.write_text("\n".join(whole).replace(",extracted,", ",layout,", 1) + "\n")
    with pytest.raises(DatasheetError):
        read_blocks(str(path))


def test_missing_block_run_fails(tmp_path):
    write_block_runs(tmp_path)
    shutil.rmtree(tmp_path / "blocks" / "ldo_trim" / "extracted" / "ss_cold")
    with pytest.raises(DatasheetError):
        block_rows(str(tmp_path), blocks())
    write_block_runs(tmp_path / "again")
    (tmp_path / "again" / "blocks" / "ldo_pass" / "schematic" / "ff_hot" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError):
        block_rows(str(tmp_path / "again"), blocks())


@pytest.mark.parametrize("cell, old, new", [
    ("ldo_ea", "-7.1,", "-7.x,"),
    ("ldo_comp", "100.7", "nan"),
    ("ldo_ea", "of 30 samples", "of 29 samples"),
    ("ldo_en", "iload=0.01", "iload=0.02"),
    ("ldo_pass", "undershoot,", "overshoot,"),
])
def test_garbled_or_absent_block_value_fails(tmp_path, cell, old, new):
    write_block_runs(tmp_path)
    path = tmp_path / "blocks" / cell / "extracted" / "tt" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError):
        block_rows(str(tmp_path), blocks())


def test_block_run_in_the_wrong_view_fails(tmp_path):
    write_block_runs(tmp_path)
    netlists = tmp_path / "blocks" / "ldo_div" / "extracted" / "ff_hot" / "netlists"
    (netlists / "ldo_div.spice").rename(netlists / "ldo_div.schematic.spice")
    with pytest.raises(DatasheetError) as wrong:
        block_rows(str(tmp_path), blocks())
    assert "schematic" in str(wrong.value)
    (netlists / "ldo_div.schematic.spice").unlink()
    with pytest.raises(DatasheetError):
        block_rows(str(tmp_path), blocks())
    # the netlist of another block is no netlist of this one
    (netlists / "ldo_ea.spice").write_text("")
    with pytest.raises(DatasheetError):
        block_rows(str(tmp_path), blocks())


# the macro

def macro_tree(root, step_logs=None):
    step_logs = step_logs or {corner: f"datasheet_macro_step_{corner}.log" for corner in CORNERS}
    for corner in CORNERS:
        loop = root / "macro" / corner / "loop" / "spec"
        loop.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "datasheet_macro_loop.csv"), loop / "values.csv")
        step = root / "macro" / corner / "step" / "spec" / "step" / corner
        step.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, step_logs[corner]), step / "post.log")


LEAVES = {
    "tt": {"pm_100u": 99.1, "pm_10m": 107.0, "undershoot": 33.3, "overshoot": 50.2},
    "ss_cold": {"pm_100u": 104.9, "pm_10m": 109.5, "undershoot": 28.3, "overshoot": 43.9},
    "ff_hot": {"pm_100u": 91.7, "pm_10m": 106.0, "undershoot": 37.8, "overshoot": 54.4},
}


def test_macro_figures_sit_beside_the_leaves_by_corner(tmp_path):
    macro_tree(tmp_path)
    rows = datasheet.macro_rows(str(tmp_path), LEAVES)
    by_key = {(row.key, row.view): row for row in rows}
    assert by_key[("pm_100u", "macro")].values == {"tt": 98.6, "ss_cold": 104.2, "ff_hot": 91.5}
    assert by_key[("pm_10m", "macro")].values == {"tt": 106.6, "ss_cold": 109.1, "ff_hot": 105.3}
    assert by_key[("undershoot", "macro")].values == {"tt": 34.2, "ss_cold": 29.0, "ff_hot": 38.9}
    assert by_key[("overshoot", "macro")].values == {"tt": 50.8, "ss_cold": 44.1, "ff_hot": 55.6}
    assert by_key[("pm_100u", "blocks")].values == {corner: LEAVES[corner]["pm_100u"] for corner in CORNERS}
    assert by_key[("undershoot", "macro")].runs == "macro/tt/step, macro/ss_cold/step, macro/ff_hot/step"
    assert by_key[("pm_10m", "blocks")].runs == "tt/loop, ss_cold/loop, ff_hot/loop"

    path = tmp_path / "macro.csv"
    datasheet.write_macro(rows, str(path))
    assert datasheet.read_macro(str(path)) == rows
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_macro(str(path))
    path.write_text("\n".join(lines).replace("98.6", "x") + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_macro(str(path))
    with pytest.raises(DatasheetError):
        datasheet.read_macro(str(tmp_path / "absent.csv"))


def test_macro_figures_refuse_a_short_step_log(tmp_path):
    logs = {corner: f"datasheet_macro_step_{corner}.log" for corner in CORNERS}
    logs["ss_cold"] = "datasheet_macro_step_short.log"
    macro_tree(tmp_path, logs)
    with pytest.raises(DatasheetError):
        datasheet.macro_rows(str(tmp_path), LEAVES)
    leaves = {corner: dict(figures) for corner, figures in LEAVES.items()}
    del leaves["ff_hot"]["overshoot"]
    with pytest.raises(DatasheetError):
        datasheet.macro_rows(str(tmp_path / "absent"), leaves)


def test_pins_are_placed_on_the_side_they_touch():
    pins = {pin["pin"]: pin for pin in datasheet.read_pins(os.path.join(CASES, "macro_pins.lef"))}
    assert pins["vin"]["side"] == "east and south" and pins["vin"]["metal"] == "met5"
    assert pins["vout"]["side"] == "east" and pins["vout"]["direction"] == "output"
    assert pins["trim0"]["side"] == "west" and pins["trim0"]["metal"] == "met2"
    assert pins["sns"]["side"] == "north" and pins["sns"]["use"] == "analog"
    assert (pins["vin"]["width"], pins["vin"]["height"]) == (100.0, 80.0)
    for case in ("macro_pins_inner.lef", "macro_pins_two_shapes.lef", "macro_pins_no_size.lef",
                 "macro_pins_bad_rect.lef", "absent.lef", "ldo_pins_garbled.lef"):
        with pytest.raises(DatasheetError):
            datasheet.read_pins(os.path.join(CASES, case))
