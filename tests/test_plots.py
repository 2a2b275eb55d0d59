import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from lepca import measure, plots, post, rows
from lepca.measure import MeasureError
from lepca.plots import PlotError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STABILITY = CASES / "plots" / "stability_tt"


def write_wave(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[n] for n in columns])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in data:
            out.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def run_tree(runs, bench, corner):
    """An empty run folder of one bench with the case netlists, as signoff leaves it."""
    top = runs / f"{bench}_{corner}"
    shutil.copytree(STABILITY / "netlists", top / "netlists")
    folder = top / "spec" / bench / corner
    folder.mkdir(parents=True)
    return top, folder


def draw(runs, out, name):
    return subprocess.run([sys.executable, "-m", "lepca.plots", str(runs), str(out), name],
                          cwd=ROOT, capture_output=True, text=True)


# MEASUREMENTS
def test_endpoint_deviation_keeps_size_and_sign():
    charge, output, deviation = measure.endpoint_deviation_pct([0, 1, 2, 3, 4], [0, 1.1, 2.2, 3.1, 4.0])
    assert list(charge) == [0, 1, 2, 3, 4]
    assert deviation == pytest.approx([0, 2.5, 5.0, 2.5, 0])

    _, _, falling = measure.endpoint_deviation_pct([0, 1, 2, 3, 4], [0, -1.1, -2.2, -3.1, -4.0])
    assert falling == pytest.approx([0, -2.5, -5.0, -2.5, 0])


def test_endpoint_deviation_sorts_by_charge_and_matches_the_inl_figure():
    charge = [4, 0, 3, 1, 2]
    output = [4.0, 0, 3.1, 1.1, 2.2]
    x, y, deviation = measure.endpoint_deviation_pct(charge, output)
    assert list(x) == [0, 1, 2, 3, 4]
    assert list(y) == [0, 1.1, 2.2, 3.1, 4.0]
    assert np.max(np.abs(deviation)) == pytest.approx(measure.endpoint_inl_pct(charge, output))


def test_step_window_is_acc_high_in_the_extended_preset_row():
    start, stop = plots.step_window(rows.BENCH_ROWS["readout"])
    # three rows of 3000 ns before it, acc from 750 ns to 1100 + 1000 ns
    assert start == pytest.approx(9750e-9)
    assert stop == pytest.approx(11099e-9)


@pytest.mark.parametrize("bench_rows", [
    [rows.Row(0), rows.Row(0, True)],
    [rows.Row(0, True, True), rows.Row(0, True, True)],
])
def test_step_window_needs_exactly_one_extended_preset_row(bench_rows):
    with pytest.raises(MeasureError):
        plots.step_window(bench_rows)


@pytest.mark.parametrize("height", [0.6, -0.6])
def test_step_error_against_the_drifting_final_value(height):
    tau, drift, start, stop = 40e-9, 2e3, 1e-6, 2.4e-6
    time = np.linspace(0, 3e-6, 30001)
    since = np.clip(time - start, 0, None)
    vo = 0.6 + height * (1 - np.exp(-since / tau)) + drift * since
    t, error = plots.step_error(time, vo, start, stop, 500e-9)
    assert t[0] == pytest.approx(0, abs=1e-12)
    at = np.argmin(np.abs(t - 2 * tau))
    assert error[at] == pytest.approx(-height * math.exp(-2), rel=1e-3)
    assert np.max(np.abs(error[t > 1e-6])) < 1e-6


def test_loop_curve_is_in_db_and_degrees():
    frequency, gain, phase = plots.loop_curve(STABILITY / "spec" / "stability" / "tt" / "loop_readout.txt")
    assert list(frequency) == [1e1, 1e3, 1e5, 1e7, 1e9]
    assert gain == pytest.approx([80, 60, 40, 0, -20])
    assert phase == pytest.approx([-20, -80, -90, -95, -200])


def test_netlists_name_the_extracted_and_the_schematic_blocks():
    assert plots.netlists(STABILITY) == "extracted core, schematic CDS"


def test_row_limits_are_the_specification_rows():
    assert plots.row_limit("read_noise") == 250
    assert plots.row_limit("read_noise_stretch") == 150


# TRANSFER AND SETTLING FROM WHOLE RUNS
def test_transfer_shows_the_inl_of_a_known_bow(tmp_path):
    bench_rows = rows.BENCH_ROWS["linearity"]
    _, folder = run_tree(tmp_path, "linearity", "tt")
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    out = np.full_like(time, 0.5)
    for (reset, signal), row in zip(rows.read_times(bench_rows), bench_rows):
        share = row.charge_e / rows.FULL_SCALE_E
        out[(time > (reset + 20) * 1e-9) & (time <= (signal + 5) * 1e-9)] = \
            0.5 + 0.6 * share + 2.4e-3 * share * (1 - share)
    write_wave(folder / "linearity.txt", time, {"v(out)": out})

    # 0.6 mV of bow at mid-scale over a 0.6 V span
    (folder / "post.log").write_text("inl_pct = 0.1\n")
    assert plots.transfer(tmp_path, tmp_path / "out").is_file()

    (folder / "post.log").write_text("inl_pct = 0.2\n")
    with pytest.raises(PlotError, match="inl_pct"):
        plots.transfer(tmp_path, tmp_path / "out")


def test_settling_shows_the_settling_of_a_known_step(tmp_path):
    bench_rows = rows.BENCH_ROWS["readout"]
    _, folder = run_tree(tmp_path, "readout", "tt")
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 38001)
    start, _ = plots.step_window(bench_rows)
    since = np.clip(time - start, 0, None)
    tau = 40e-9
    vo = 0.55 + 0.6 * (1 - np.exp(-since / tau))
    write_wave(folder / "readout.txt", time, {"v(xcolumn.vo)": vo})

    expected = tau * math.log(0.6 / post.SETTLE_BAND_V) * 1e9
    (folder / "post.log").write_text(f"settle_rising_ns = {expected:.6g}\n")
    assert plots.settling(tmp_path, tmp_path / "out").is_file()

    (folder / "post.log").write_text(f"settle_rising_ns = {2 * expected:.6g}\n")
    with pytest.raises(PlotError, match="settle_rising_ns"):
        plots.settling(tmp_path, tmp_path / "out")


# NOISE TABLE
def noise_runs(runs, judged=None):
    """Five noise runs whose terms differ by corner and by column."""
    for index, corner in enumerate(plots.CORNERS):
        top, folder = run_tree(runs, "noise", corner)
        ota, photodiode, buffer = 100 + index, 60 + index, 10 + index
        total = math.sqrt(ota ** 2 + photodiode ** 2 + buffer ** 2)
        (folder / "command.log").write_text(
            "* estimates\n"
            f"read_noise_e = {total:.6g}\nnoise_ota_cds_e = {ota}\n"
            f"noise_photodiode_e = {photodiode}\nnoise_buffer_e = {buffer}\n")
        row = (judged or {}).get(corner, total)
        (top / "spec" / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            f"read_noise,{corner},{row:.6g},e-,schematic\n"
            f"read_noise_stretch,{corner},{row:.6g},e-,schematic\n")


def test_noise_table_keeps_corners_and_terms_apart(tmp_path):
    noise_runs(tmp_path)
    table, described = plots.noise_table(tmp_path)
    assert described == "extracted core, schematic CDS"
    assert list(table[:, 0]) == [100, 101, 102, 103, 104]
    assert list(table[:, 1]) == [60, 61, 62, 63, 64]
    assert list(table[:, 2]) == [10, 11, 12, 13, 14]
    assert table[4, 3] == pytest.approx(math.sqrt(104 ** 2 + 64 ** 2 + 14 ** 2), rel=1e-5)
    assert plots.noise_corners(tmp_path, tmp_path / "out").is_file()


def test_noise_total_must_be_the_judged_row(tmp_path):
    noise_runs(tmp_path, judged={"ss_cold_lowcap": 2 * math.sqrt(104 ** 2 + 64 ** 2 + 14 ** 2)})
    with pytest.raises(PlotError, match="noise_ss_cold_lowcap.*values.csv"):
        plots.noise_table(tmp_path)


# HAPPY PATH
def test_loop_gain_png_is_small(tmp_path):
    shutil.copytree(STABILITY, tmp_path / "runs" / "stability_tt")
    result = draw(tmp_path / "runs", tmp_path / "out", "loop_gain")
    assert result.returncode == 0, result.stderr
    png = tmp_path / "out" / "loop_gain.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 80_000


# MISSING OR GARBLED INPUT
def test_missing_run_folder_fails_naming_it(tmp_path):
    result = draw(tmp_path, tmp_path / "out", "loop_gain")
    assert result.returncode == 1
    assert "stability_tt/spec/stability/tt" in result.stderr
    assert not (tmp_path / "out" / "loop_gain.png").exists()


def test_unknown_plot_fails(tmp_path):
    assert draw(tmp_path, tmp_path / "out", "bode").returncode != 0


@pytest.mark.parametrize("case, target", [
    ("plots_loop_no_phase.txt", "loop_readout.txt"),
    ("plots_loop_garbled.txt", "loop_reset_cr.txt"),
    ("plots_loop_zero.txt", "loop_readout.txt"),
    ("plots_run_no_margin.log", "run.log"),
    ("plots_run_garbled.log", "run.log"),
    (None, "loop_reset_cr.txt"),
])
def test_bad_stability_input_fails_naming_the_file(tmp_path, case, target):
    runs = tmp_path / "runs"
    shutil.copytree(STABILITY, runs / "stability_tt")
    path = runs / "stability_tt" / "spec" / "stability" / "tt" / target
    if case is None:
        path.unlink()
    else:
        shutil.copy(CASES / case, path)
    result = draw(runs, tmp_path / "out", "loop_gain")
    assert result.returncode == 1
    assert str(path) in result.stderr
    assert not (tmp_path / "out" / "loop_gain.png").exists()


def test_unknown_netlist_fails_naming_it(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(STABILITY, runs / "stability_tt")
    path = runs / "stability_tt" / "netlists" / "lepca_core.spice"
    shutil.copy(CASES / "plots_netlist_unknown.spice", path)
    result = draw(runs, tmp_path / "out", "loop_gain")
    assert result.returncode == 1
    assert str(path) in result.stderr


@pytest.mark.parametrize("case, target", [
    ("plots_noise_garbled.log", "spec/noise/ss_hot/command.log"),
    ("plots_values_no_value.csv", "spec/values.csv"),
    ("plots_values_garbled.csv", "spec/values.csv"),
    (None, "spec/noise/ss_hot/command.log"),
])
def test_bad_noise_input_fails_naming_the_file(tmp_path, case, target):
    noise_runs(tmp_path)
    path = tmp_path / "noise_ss_hot" / target
    if case is None:
        path.unlink()
    else:
        shutil.copy(CASES / case, path)
    result = draw(tmp_path, tmp_path / "out", "noise_corners")
    assert result.returncode == 1
    assert str(path) in result.stderr


def test_missing_noise_corner_fails_naming_it(tmp_path):
    noise_runs(tmp_path)
    shutil.rmtree(tmp_path / "noise_ff_cold")
    result = draw(tmp_path, tmp_path / "out", "noise_corners")
    assert result.returncode == 1
    assert "noise_ff_cold/spec/noise/ff_cold" in result.stderr


@pytest.mark.parametrize("case", ["wave_no_header.txt", "wave_garbled.txt", None])
def test_bad_linearity_wave_fails_naming_it(tmp_path, case):
    _, folder = run_tree(tmp_path, "linearity", "tt")
    (folder / "post.log").write_text("inl_pct = 0.1\n")
    path = folder / "linearity.txt"
    if case is not None:
        shutil.copy(CASES / case, path)
    result = draw(tmp_path, tmp_path / "out", "transfer")
    assert result.returncode == 1
    assert str(path) in result.stderr


def test_readout_wave_without_vo_fails_naming_it(tmp_path):
    _, folder = run_tree(tmp_path, "readout", "tt")
    path = folder / "readout.txt"
    shutil.copy(CASES / "wave_ok.txt", path)
    result = draw(tmp_path, tmp_path / "out", "settling")
    assert result.returncode == 1
    assert str(path) in result.stderr and "v(xcolumn.vo)" in result.stderr


# MODEL CURVES
BANDWIDTH = CASES / "model_bandwidth.md"


def test_bandwidth_record_tables_read_back():
    levels, sweep, points = plots.bandwidth_tables(BANDWIDTH)
    assert list(levels) == [375.0, 57.0]
    assert sweep[:, 0].tolist() == [0.003, 1, 160, 1000]
    assert sweep[2].tolist() == [160, 140.0, 700.0, 690.0, 390.0, 569.2]
    assert points[:, 0].tolist() == [1, 4]
    assert points[1].tolist() == [4, 42.0, 125.0, 126.0, 120.0, 4.2]


def test_noise_bandwidth_png_is_small(tmp_path):
    png = plots.noise_bandwidth(BANDWIDTH, tmp_path / "out")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 80_000


def test_garbled_bandwidth_record_fails_naming_it():
    path = CASES / "model_bandwidth_garbled.md"
    with pytest.raises(PlotError, match="model_bandwidth_garbled.md: unreadable number.*5OO"):
        plots.bandwidth_tables(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| 1000 | 150.0 | 720.0 | 710.0 |", "| 1000 | 150.0 | 720.0 |"),
     "has 5 cells, not 6"),
    (lambda text: text.replace("| 160 | 140.0", "| 0.5 | 140.0"), "three rising GBW points"),
    (lambda text: text.replace("| kT Cf (e-) |", "| kT C_f (e-) |"), "0 tables headed"),
    (lambda text: text + "\n| kT (C_in + Cf) (e-) | kT Cf (e-) |\n|---|---|\n| 1 | 2 |\n",
     "2 tables headed"),
    (lambda text: text.replace("| 375.0 | 57.0 |\n", ""), "has no rows"),
])
def test_bad_bandwidth_record_fails(tmp_path, change, message):
    path = tmp_path / "model_bandwidth.md"
    path.write_text(change(BANDWIDTH.read_text()))
    with pytest.raises(PlotError, match=message):
        plots.bandwidth_tables(path)


def test_missing_bandwidth_record_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        plots.noise_bandwidth(tmp_path / "model_bandwidth.md", tmp_path / "out")
    assert not (tmp_path / "out" / "noise_bandwidth.png").exists()


@pytest.mark.parametrize("turns", [0, 1, -1, 2])
def test_phase_near_crossing_takes_whole_turns_off(turns):
    frequency = np.logspace(1, 10, 91)
    phase = -90.0 - 90.0 * (np.log10(frequency) - 1) / 9 + 360.0 * turns
    moved = plots.phase_near_crossing(frequency, phase, 1e6)
    assert moved == pytest.approx(phase - 360.0 * turns)


def test_phase_near_crossing_needs_the_crossing_inside_the_sweep():
    frequency = np.logspace(1, 10, 10)
    with pytest.raises(plots.PlotError):
        plots.phase_near_crossing(frequency, np.zeros(10), 1e11)
