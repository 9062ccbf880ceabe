import os
import shutil
import subprocess

import numpy as np
import pytest

from revrail import bursts, model_run
from revrail.bursts import Edge, edge_deviations, load_edges, measure_files, summarize
from revrail.data import MeasurementError, read_table
from revrail.datasheet import render
from revrail.records import CORNERS, SEEDS, DatasheetError, read_results

CASES = os.path.join(os.path.dirname(__file__), "cases")
DECK = os.path.join(CASES, "burst.sp")
LIGHT, HEAVY = 1e-4, 1e-2
STOP = 140e-6


def wave(dips=(0.96, 0.95), bumps=(1.03, 1.045), ring=1.02):
    """Six edges: full, full, partial, partial, full, full, as in tests/cases/burst.sp."""
    levels = [(20e-6, LIGHT, HEAVY), (40e-6, HEAVY, LIGHT), (60e-6, LIGHT, 5e-3), (80e-6, 5e-3, LIGHT),
              (100e-6, LIGHT, HEAVY), (120e-6, HEAVY, LIGHT)]
    points = [(0.0, LIGHT)]
    for start, before, after in levels:
        points += [(start, before), (start + 1e-6, after)]
    points.append((STOP, LIGHT))
    shape = [(0, 1.0), (20e-6, 1.0), (21.5e-6, dips[0]), (30e-6, 1.0), (40e-6, 1.0), (41.5e-6, bumps[0]),
             (50e-6, 1.0), (60e-6, 1.0), (61.5e-6, 0.99), (65e-6, ring), (70e-6, 1.0), (80e-6, 1.0),
             (81.5e-6, 1.012), (88e-6, 1.01), (100e-6, 1.01), (101.5e-6, dips[1]), (110e-6, 1.0),
             (120e-6, 1.0), (121.5e-6, bumps[1]), (130e-6, 1.0), (STOP, 1.0)]
    time = np.linspace(0, STOP, 2801)
    vout = np.interp(time, [t for t, _ in shape], [v for _, v in shape])
    return points, time, vout


def figures_of(points, time, vout):
    return summarize(time, vout, edge_deviations(time, vout, load_edges(points), STOP))


# measurement

def test_every_edge_has_its_known_deviation():
    points, time, vout = wave()
    results = edge_deviations(time, vout, load_edges(points), STOP)
    assert [edge.rising for edge, _ in results] == [True, False, True, False, True, False]
    assert [edge.full for edge, _ in results] == [True, True, False, False, True, True]
    # the edge at 100 us starts from 1.01 V, so its undershoot is counted from there
    expected = [0.040, 0.030, 0.010, 0.012, 0.060, 0.045]
    assert [value for _, value in results] == pytest.approx(expected, abs=1e-9)


def test_case_files_give_the_known_figures():
    figures, _ = measure_files(DECK, os.path.join(CASES, "burst_whole.dat"))
    assert (figures["edges"], figures["rising"], figures["falling"]) == (6, 3, 3)
    assert (figures["full_rising"], figures["full_falling"]) == (2, 2)
    assert figures["worst_undershoot_mv"] == pytest.approx(60, abs=1e-6)
    assert figures["worst_undershoot_at_us"] == pytest.approx(100)
    assert figures["undershoot_mean_mv"] == pytest.approx(110 / 3, abs=1e-6)
    assert figures["undershoot_std_mv"] == pytest.approx(np.std([40, 10, 60], ddof=1), abs=1e-6)
    assert figures["full_undershoot_mean_mv"] == pytest.approx(50, abs=1e-6)
    assert figures["full_undershoot_std_mv"] == pytest.approx(np.sqrt(200), abs=1e-6)
    assert figures["worst_overshoot_mv"] == pytest.approx(45, abs=1e-6)
    assert figures["worst_overshoot_at_us"] == pytest.approx(120)
    assert figures["overshoot_mean_mv"] == pytest.approx(29, abs=1e-6)
    assert figures["overshoot_std_mv"] == pytest.approx(np.std([30, 12, 45], ddof=1), abs=1e-6)
    assert figures["full_overshoot_mean_mv"] == pytest.approx(37.5, abs=1e-6)
    assert figures["full_overshoot_std_mv"] == pytest.approx(np.sqrt(112.5), abs=1e-6)
    assert figures["worst_excursion_mv"] == pytest.approx(-50, abs=1e-6)
    assert figures["worst_excursion_at_us"] == pytest.approx(101.5)


@pytest.mark.parametrize("dips, bumps", [((0.96, 0.95), (1.03, 1.045)), ((0.95, 0.97), (1.045, 1.03))])
def test_worst_edge_in_either_order(dips, bumps):
    figures = figures_of(*wave(dips, bumps))
    assert figures["worst_undershoot_mv"] == pytest.approx(max(1.0 - dips[0], 1.01 - dips[1]) * 1e3, abs=1e-6)
    assert figures["worst_overshoot_mv"] == pytest.approx((max(bumps) - 1.0) * 1e3, abs=1e-6)
    first_worse = 1.0 - dips[0] > 1.01 - dips[1]
    assert figures["worst_undershoot_at_us"] == pytest.approx(20 if first_worse else 100)
    assert figures["worst_overshoot_at_us"] == pytest.approx(40 if bumps[0] > bumps[1] else 120)


def test_ringing_after_a_rising_edge_is_no_overshoot():
    # the partial rising edge rings up to 1.08 V, above every bump after a falling edge
    points, time, vout = wave(ring=1.08)
    figures = figures_of(points, time, vout)
    assert figures["falling"] == 3
    assert figures["worst_overshoot_mv"] == pytest.approx(45, abs=1e-6)
    assert figures["worst_excursion_mv"] == pytest.approx(80, abs=1e-6)


def test_edges_of_the_load():
    points, _, _ = wave()
    edges = load_edges(points)
    first = edges[0]
    assert (first.start, first.end, first.before, first.after) == pytest.approx((20e-6, 21e-6, LIGHT, HEAVY))
    assert len(edges) == 6
    # a held level between two points is no edge
    assert load_edges([(0, LIGHT), (1e-6, LIGHT), (2e-6, HEAVY)]) == [Edge(1e-6, 2e-6, LIGHT, HEAVY)]


@pytest.mark.parametrize("points", [[(0, LIGHT)], [(0, LIGHT), (2e-6, HEAVY), (1e-6, LIGHT)],
                                    [(0, LIGHT), (1e-6, -HEAVY)], [(0, LIGHT), (1e-6, float("nan"))]])
def test_bad_load_is_refused(points):
    with pytest.raises(MeasurementError):
        load_edges(points)


def test_too_few_edges_of_a_kind_are_refused():
    points, time, vout = wave()
    # only the first two edges, so one full edge of each kind
    short = points[:5] + [(STOP, LIGHT)]
    with pytest.raises(MeasurementError):
        figures_of(short, time, vout)


def test_waveform_faults_are_refused():
    points, time, vout = wave()
    edges = load_edges(points)
    keep = time < 110e-6
    with pytest.raises(MeasurementError):
        edge_deviations(time[keep], vout[keep], edges, STOP)
    with pytest.raises(MeasurementError):
        edge_deviations(time, vout[:-1], edges, STOP)
    with pytest.raises(MeasurementError):
        edge_deviations(time[::-1], vout, edges, STOP)
    broken = vout.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        edge_deviations(time, broken, edges, STOP)
    with pytest.raises(MeasurementError):
        edge_deviations(time, vout, [], STOP)
    # an edge that ends after the run
    with pytest.raises(MeasurementError):
        edge_deviations(time, vout, edges + [Edge(139.5e-6, 140.5e-6, LIGHT, HEAVY)], STOP)


def test_integration_ringing_is_refused():
    points, time, vout = wave()
    rung = vout.copy()
    rung[1000:1040] += 0.5e-3 * (-1.0) ** np.arange(40)
    with pytest.raises(MeasurementError, match="rings"):
        edge_deviations(time, rung, load_edges(points), STOP)


def test_fast_loop_ringing_is_accepted():
    # 10 MHz ringing of 5 mV sampled every 2 ns alternates only every 25 samples
    time = np.arange(0, 2e-6, 2e-9)
    vout = 1.0 + 5e-3 * np.sin(2 * np.pi * 10e6 * time) * np.exp(-time / 1e-6)
    bursts.check_ringing(time, vout)


@pytest.mark.parametrize("table", ["burst_truncated.dat", "burst_garbled.dat", "no_such_burst.dat"])
def test_truncated_garbled_and_missing_tables_are_refused(table):
    with pytest.raises(MeasurementError):
        measure_files(DECK, os.path.join(CASES, table))


@pytest.mark.parametrize("damage", ["missing", "no_load", "odd", "garbled", "no_tran"])
def test_damaged_deck_is_refused(tmp_path, damage):
    with open(DECK) as handle:
        text = handle.read()
    path = tmp_path / "burst.sp"
    if damage == "no_load":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("iload"))
    elif damage == "odd":
        text = text.replace("pwl(0 0.0001 ", "pwl(0 0.0001 1e-6 ")
    elif damage == "garbled":
        text = text.replace("pwl(0 0.0001 ", "pwl(0 one ")
    elif damage == "no_tran":
        text = text.replace("tran 10n", "op 10n")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(MeasurementError):
        measure_files(str(path), os.path.join(CASES, "burst_whole.dat"))


# stimulus

def test_burst_is_seeded_and_bounded():
    points = bursts.burst_points(1)
    assert points == bursts.burst_points(1)
    assert points != bursts.burst_points(2)
    assert points[0] == (0.0, LIGHT) and points[-1][0] == bursts.STOP
    currents = [current for _, current in points]
    assert min(currents) == LIGHT and max(currents) == HEAVY
    edges = load_edges(points)
    assert all(edge.end - edge.start == pytest.approx(1e-6) for edge in edges)
    gaps = [after.start - before.end for before, after in zip(edges, edges[1:])]
    assert min(gaps) >= 0.1e-6 - 1e-12 and max(gaps) <= 40e-6 + 1e-12
    assert bursts.STOP - edges[-1].end >= 0.1e-6
    # a good share of the dwells is shorter than the loop takes to settle
    assert sum(gap < 0.5e-6 for gap in gaps) > len(gaps) / 5
    # the levels mix the two extremes with levels between them
    assert sum(edge.full for edge in edges) >= 4
    assert sum(LIGHT < edge.after < HEAVY for edge in edges) >= 10


def test_burst_survives_the_deck_text():
    points = bursts.burst_points(3)
    text = model_run.pwl_text(points)
    numbers = [model_run.spice_number(word) for word in text[4:-1].split()]
    assert numbers == pytest.approx([value for point in points for value in point], rel=1e-8)


# results table and datasheet

def result(corner, figures=None):
    base = f"build/bursts/{corner}"
    found = {"corner": corner, "seed": SEEDS[corner], "stop": bursts.STOP,
             "fit_run": f"{base}/fit", "model_run": f"{base}/model"}
    if figures:
        found["figures"] = figures
    else:
        found["reason"] = "fit: signoff sim ended with status 1 (no output)"
    return found


def known_figures():
    figures, _ = measure_files(DECK, os.path.join(CASES, "burst_whole.dat"))
    return figures


def write_table(doc, failed=()):
    results = [result(corner, None if corner in failed else known_figures()) for corner in CORNERS]
    bursts.write_results(results, os.path.join(doc, "datasheet", "bursts.csv"))
    return os.path.join(doc, "datasheet", "bursts.csv")


def test_results_round_trip(tmp_path):
    path = write_table(str(tmp_path), failed=("ss_cold",))
    with open(path) as handle:
        assert handle.readline().startswith("# generated by make bursts (python3 -m revrail.bursts)")
    rows = read_results(path)
    assert rows["tt"]["status"] == "ok" and rows["tt"]["full_rising"] == 2
    assert rows["tt"]["worst_undershoot_mv"] == pytest.approx(60)
    assert rows["ss_cold"]["status"] == "failed" and "status 1" in rows["ss_cold"]["reason"]


@pytest.mark.parametrize("damage", ["missing", "headline", "garbled", "repeated", "ragged", "no_reason"])
def test_damaged_results_are_refused(tmp_path, damage):
    path = write_table(str(tmp_path), failed=("ff_hot",))
    with open(path) as handle:
        lines = handle.read().splitlines()
    if damage == "headline":
        lines = lines[1:]
    elif damage == "garbled":
        lines[2] = lines[2].replace(",60,", ",sixty,")
    elif damage == "repeated":
        lines.append(lines[2])
    elif damage == "ragged":
        lines[2] = lines[2].rsplit(",", 3)[0]
    elif damage == "no_reason":
        lines[4] = lines[4].rsplit(",", 1)[0] + ","
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if damage == "missing":
        os.remove(path)
    with pytest.raises(MeasurementError):
        read_results(path)


def document(doc, template):
    return render(template, [], [], {}, "", "", str(doc))


def test_datasheet_says_when_bursts_were_not_run(tmp_path):
    text = document(tmp_path, "{{table:bursts}}\n\n{{figure:bursts}}\n")
    assert "The load bursts were not run for this datasheet" in text
    assert "![bursts]" not in text


def test_datasheet_renders_the_bursts(tmp_path):
    write_table(str(tmp_path))
    with pytest.raises(DatasheetError):
        document(tmp_path, "{{figure:bursts}}\n")
    (tmp_path / "datasheet" / "bursts.png").write_bytes(b"")
    text = document(tmp_path, "{{table:bursts}}\n\n{{figure:bursts}}\n")
    assert "| Figure | tt | ss_cold | ff_hot |" in text
    assert "| Worst undershoot | 60.0 mV at 100.0 us | 60.0 mV at 100.0 us | 60.0 mV at 100.0 us |" in text
    assert "| Undershoot, mean ± sigma, 0.1 to 10 mA edges | 50.0 ± 14.1 mV, 2 edges |" in text
    assert "| Worst excursion of vout from 1.0 V | -50.0 mV at 101.5 us |" in text
    assert "![bursts](datasheet/bursts.png)" in text
    assert "Verilog-A model" in text and "`build/bursts/tt/model`" in text


def test_datasheet_names_a_failed_corner(tmp_path):
    write_table(str(tmp_path), failed=("tt", "ff_hot"))
    text = document(tmp_path, "{{table:bursts}}\n\n{{figure:bursts}}\n")
    assert "| Worst undershoot | failed | 60.0 mV at 100.0 us | failed |" in text
    assert "The burst at ff_hot failed: fit: signoff sim ended with status 1 (no output)." in text
    assert "The burst at tt failed, so no burst is plotted." in text


def test_garbled_bursts_table_stops_the_datasheet(tmp_path):
    path = write_table(str(tmp_path))
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("\nff_hot,", "\nss_hot,"))
    with pytest.raises(MeasurementError):
        document(tmp_path, "{{table:bursts}}\n")


# runs

def test_failed_fit_is_recorded(tmp_path):
    root = str(tmp_path / "bursts")
    found = bursts.run_corner("ss_cold", root, signoff=shutil.which("false"))
    assert "figures" not in found
    assert found["reason"].startswith("fit: signoff sim ended with status 1")
    found = bursts.run_corner("tt", root, signoff=str(tmp_path / "no_such_signoff"))
    assert "figures" not in found and found["reason"]


def test_failed_corners_are_written_and_end_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(model_run, "osdi_path", lambda: "ldo.osdi")
    doc = tmp_path / "doc"
    (doc / "datasheet").mkdir(parents=True)
    (doc / "datasheet" / "bursts.png").write_bytes(b"old")
    status = bursts.main(["--runs", str(tmp_path / "runs"), "--doc", str(doc), "--signoff", shutil.which("false")])
    assert status == 1
    rows = read_results(str(doc / "datasheet" / "bursts.csv"))
    assert all(row["status"] == "failed" for row in rows.values())
    assert not (doc / "datasheet" / "bursts.png").exists()


def test_burst_deck_runs_the_model_as_run_load_does(tmp_path, osdi):
    params = model_run.load_parameters(os.path.join(CASES, "model_parameters_tt.json"))
    points = [point for point in bursts.burst_points(1) if point[0] < 150e-6]
    points.append((200e-6, points[-1][1]))
    bursts.run_burst(params, str(tmp_path / "burst"), points, 200e-6, osdi=osdi)
    written, stop = bursts.read_burst_deck(str(tmp_path / "burst" / "burst.sp"))
    assert stop == 200e-6
    assert [value for point in written for value in point] == \
        pytest.approx([value for point in points for value in point], rel=1e-8)
    table = read_table(str(tmp_path / "burst" / "burst.dat"), ["time", "v(vout)"])
    time, vout = table["time"], table["v(vout)"]
    reference, expected = model_run.run_load(params, str(tmp_path / "load"), points, 200e-6, bursts.PRINT_STEP,
                                             name="burst", osdi=osdi)
    # the same deck apart from the integration method and the printed digits
    with open(tmp_path / "burst" / "burst.sp") as handle:
        ours = handle.read().splitlines()
    with open(tmp_path / "load" / "burst.sp") as handle:
        theirs = handle.read().splitlines()
    assert [line for line in ours if line not in (".options method=gear", "set numdgt=15")] == theirs
    assert np.max(np.abs(np.interp(reference, time, vout) - expected)) < 0.5e-3


def test_fit_runs_one_corner_on_one_core():
    words = bursts.fit_command("ff_hot", "build/bursts/ff_hot/fit")
    assert words[:4] == ["signoff", "sim", "signoff/ldo.toml", "model"]
    assert words[words.index("--corner") + 1] == "ff_hot"
    assert words[words.index("-j") + 1] == "1"
    assert bursts.parameters_path("build/bursts/ff_hot/fit", "ff_hot") == \
        os.path.join("build/bursts/ff_hot/fit", "spec", "model", "ff_hot", "model_parameters.json")
