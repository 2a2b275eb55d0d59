import math

import numpy as np
import pytest

from lepca import post, rows
from lepca.measure import MeasureError


def write_wave(path, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[n] for n in columns])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in data:
            out.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def synthetic_out(bench_rows, levels, time):
    """out at a reset level of 0.5 V, stepping up by each row's level for its signal read."""
    out = np.full_like(time, 0.5)
    for (reset, signal), level in zip(rows.read_times(bench_rows), levels):
        out[(time > (reset + 20) * 1e-9) & (time <= (signal + 5) * 1e-9)] = 0.5 + level
    return out


def bench_figures(tmp_path, name, levels, extra=None):
    bench_rows = rows.BENCH_ROWS[name]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    columns = {"v(out)": synthetic_out(bench_rows, levels, time)}
    if name == "memory":
        columns.update({terminal: np.zeros_like(time) for terminal in post.ACCESS_TERMINALS})
    columns.update({key: value(time) for key, value in (extra or {}).items()})
    write_wave(tmp_path / f"{name}.txt", time, columns)
    return dict(post.BENCHES[name](tmp_path, 1.8))


def test_dark_rows_are_a_flush_and_a_dark_row():
    assert [row.charge_e for row in rows.BENCH_ROWS["dark"]] == [0, 0]


def test_memory_rows_follow_a_dark_a_full_scale_and_an_overrange_row():
    charges = [row.charge_e for row in rows.BENCH_ROWS["memory"]]
    assert charges == [0, 0, 75000, 0, 7500000, 0]


def test_dark_offset_is_signal_minus_reset(tmp_path):
    figures = bench_figures(tmp_path, "dark", [0.3, -0.002])
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["flush_cds_mv"] == pytest.approx(300.0, abs=1e-6)


def test_dark_offset_is_the_second_row_not_the_flush(tmp_path):
    figures = bench_figures(tmp_path, "dark", [-0.002, 0.3])
    assert figures["offset_mv"] == pytest.approx(300.0, abs=1e-6)
    assert figures["flush_cds_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_memory_of_equal_dark_rows_is_zero(tmp_path):
    figures = bench_figures(tmp_path, "memory", [0.3, -0.002, 0.5, -0.002, 0.75, -0.002])
    assert figures["dark_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["flush_cds_mv"] == pytest.approx(300.0, abs=1e-6)
    assert figures["memory_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["recovery_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("memory, recovery", [(-0.7e-3, -2.5e-3), (0.4e-3, 3e-3), (1e-3, -1e-3)])
def test_memory_and_recovery_keep_their_sign(tmp_path, memory, recovery):
    settled = 0.15e-3
    figures = bench_figures(tmp_path, "memory",
                            [0.02, settled, 0.5, settled + memory, 0.75, settled + recovery])
    assert figures["dark_mv"] == pytest.approx(settled * 1e3, abs=1e-6)
    assert figures["memory_mv"] == pytest.approx(memory * 1e3, abs=1e-6)
    assert figures["recovery_mv"] == pytest.approx(recovery * 1e3, abs=1e-6)


def pulse(start_us, stop_us, low, high):
    return lambda time: np.where((time > start_us * 1e-6) & (time < stop_us * 1e-6), high, low)


def test_access_stress_is_the_widest_terminal_pair_at_one_instant(tmp_path):
    # gate high while the photodiode is low: 1.3 V against -0.6 V is the worst pair, not the
    # 1.3 V against -0.7 V that never occur together
    extra = {"v(acc)": pulse(4.0, 4.4, -0.5, 1.3), "v(pd)": pulse(3.9, 4.2, 0.55, -0.6),
             "v(bl)": pulse(5.0, 5.1, 0.55, -0.7), "v(pwell)": lambda time: np.full_like(time, -0.5)}
    figures = bench_figures(tmp_path, "memory", [0.02, 0.0, 0.5, 0.0, 0.75, 0.0], extra)
    assert figures["access_stress_v"] == pytest.approx(1.9, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.2, 2.1), (2.1, 1.2)])
def test_access_stress_takes_the_worse_of_two_events(tmp_path, first, second):
    def acc(time):
        return (np.where((time > 4e-6) & (time < 4.4e-6), first, 0.0)
                + np.where((time > 10e-6) & (time < 10.4e-6), second, 0.0))
    figures = bench_figures(tmp_path, "memory", [0.02, 0.0, 0.5, 0.0, 0.75, 0.0], {"v(acc)": acc})
    assert figures["access_stress_v"] == pytest.approx(max(first, second), abs=1e-9)


def test_memory_without_the_access_gate_fails(tmp_path):
    bench_rows = rows.BENCH_ROWS["memory"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 6001)
    columns = {"v(out)": synthetic_out(bench_rows, [0.0] * 6, time)}
    columns.update({t: np.zeros_like(time) for t in post.ACCESS_TERMINALS if t != "v(acc)"})
    write_wave(tmp_path / "memory.txt", time, columns)
    with pytest.raises(MeasureError):
        post.memory(tmp_path, 1.8)


def test_dark_after_picks_the_row_by_its_predecessor():
    bench_rows = [rows.Row(0), rows.Row(75000), rows.Row(0), rows.Row(0), rows.Row(75000), rows.Row(0)]
    cds = [9.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert post.dark_after(bench_rows, cds, 75000) == 2.0
    assert post.dark_after(bench_rows, cds, 0) == 3.0


def test_memory_without_a_full_scale_row_fails(tmp_path, monkeypatch):
    bench_rows = [rows.Row(0), rows.Row(0), rows.Row(rows.OVERRANGE_E), rows.Row(0)]
    monkeypatch.setitem(rows.BENCH_ROWS, "memory", bench_rows)
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    columns = {"v(out)": synthetic_out(bench_rows, [0.0] * 4, time)}
    columns.update({terminal: np.zeros_like(time) for terminal in post.ACCESS_TERMINALS})
    write_wave(tmp_path / "memory.txt", time, columns)
    with pytest.raises(MeasureError, match="75000"):
        post.memory(tmp_path, 1.8)
    with pytest.raises(MeasureError):
        post.dark_after(bench_rows[:1], [0.0], 0)


def test_dark_without_a_dark_row_after_a_dark_row_fails(tmp_path, monkeypatch):
    bench_rows = [rows.Row(0), rows.Row(75000)]
    monkeypatch.setitem(rows.BENCH_ROWS, "dark", bench_rows)
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    write_wave(tmp_path / "dark.txt", time, {"v(out)": synthetic_out(bench_rows, [0.0, 0.5], time)})
    with pytest.raises(MeasureError):
        post.dark(tmp_path, 1.8)


@pytest.mark.parametrize("name", ["dark", "memory"])
def test_record_cut_short_fails(tmp_path, name):
    bench_rows = rows.BENCH_ROWS[name]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, 0.6 * total * 1e-9, 60001)
    write_wave(tmp_path / f"{name}.txt", time, {"v(out)": np.full_like(time, 0.5)})
    with pytest.raises(MeasureError):
        post.BENCHES[name](tmp_path, 1.8)


def test_linearity_of_a_straight_line_is_zero_and_a_bow_is_seen(tmp_path):
    bench_rows = rows.BENCH_ROWS["linearity"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 200001)
    charge = np.array([r.charge_e for r in bench_rows[1:]])
    x = charge / charge.max()
    straight = list(0.55 * x)
    write_wave(tmp_path / "linearity.txt", time,
               {"v(out)": synthetic_out(bench_rows, [0.2] + straight, time)})
    assert dict(post.linearity(tmp_path, 1.8))["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    bowed = list(0.55 * x + 0.55 * 0.003 * 4 * x * (1 - x))
    write_wave(tmp_path / "linearity.txt", time,
               {"v(out)": synthetic_out(bench_rows, [0.2] + bowed, time)})
    assert dict(post.linearity(tmp_path, 1.8))["inl_pct"] == pytest.approx(0.3, rel=1e-3)


def test_linearity_order_is_mixed_and_complete():
    charges = [row.charge_e for row in rows.BENCH_ROWS["linearity"]]
    assert charges[0] == 0
    assert sorted(charges[1:]) == [75000 * k / 4 for k in range(5)]
    steps = np.diff(charges[1:])
    assert (steps > 0).any() and (steps < 0).any()


def linearity_with_memory(tmp_path, bench_rows, memory_per_volt):
    """A straight transfer whose every row reads low by a share of the previous row's level."""
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 100001)
    levels = [0.6 * row.charge_e / 75000 for row in bench_rows]
    read = [levels[0]] + [level - memory_per_volt * previous
                          for previous, level in zip(levels, levels[1:])]
    write_wave(tmp_path / "linearity.txt", time, {"v(out)": synthetic_out(bench_rows, read, time)})
    return dict(post.linearity(tmp_path, 1.8))


def test_mixed_order_shows_a_memory_that_a_climb_hides(tmp_path, monkeypatch):
    # 1 mV per 0.6 V of the previous row, about what a full-scale row left at ss_hot
    memory = 1e-3 / 0.6
    mixed = linearity_with_memory(tmp_path, rows.BENCH_ROWS["linearity"], memory)
    climb = [rows.Row(0)] + [rows.Row(75000 * k / 8) for k in range(9)]
    monkeypatch.setitem(rows.BENCH_ROWS, "linearity", climb)
    monotone = linearity_with_memory(tmp_path, climb, memory)
    assert monotone["inl_pct"] < 0.03
    assert mixed["inl_pct"] > 0.1


def test_linearity_endpoints_are_taken_by_charge(tmp_path):
    figures = linearity_with_memory(tmp_path, rows.BENCH_ROWS["linearity"], 0.0)
    assert figures["cds_zero_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cds_full_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_linearity_without_full_scale_fails(tmp_path, monkeypatch):
    short = [rows.Row(0)] + [rows.Row(75000 * k / 8) for k in (0, 4, 2, 7)]
    monkeypatch.setitem(rows.BENCH_ROWS, "linearity", short)
    with pytest.raises(MeasureError):
        linearity_with_memory(tmp_path, short, 0.0)


@pytest.mark.parametrize("name", ["dark", "memory"])
def test_missing_wave_file_fails(tmp_path, name):
    with pytest.raises(MeasureError):
        post.BENCHES[name](tmp_path, 1.8)
    assert post.main([name, "--folder", str(tmp_path), "--vdd", "1.8"]) == 1


def test_main_needs_a_folder_and_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["dark"]) == 2


FULL_STEP_V = 0.6
PRESET_STEP_V = 0.65
SOURCE_GATE_V = 0.7


def synthetic_readout(tmp_path, tau_rising, tau_falling, drift=0.0, supply=1e-3, current=None):
    """vo rises 0.6 V in the full-scale row and 0.65 V in the preset row, first order and
    with a drift in V/s during the preset row, and falls back in the next reset."""
    bench_rows = rows.BENCH_ROWS["readout"]
    starts, total = rows.row_starts(bench_rows)
    time = np.arange(0, total * 1e-9, 0.5e-9)
    windows = rows.settle_windows(bench_rows)
    vo = np.full_like(time, 0.55)
    for row, height, slope in ((1, FULL_STEP_V, 0.0), (3, PRESET_STEP_V, drift)):
        start, stop = windows[row][0] * 1e-9, starts[row + 1] * 1e-9
        during = (time >= start) & (time < stop)
        elapsed = time[during] - start
        vo[during] = 0.55 + height * (1 - np.exp(-elapsed / tau_rising)) + slope * elapsed
        top = 0.55 + height * (1 - np.exp(-(stop - start) / tau_rising)) + slope * (stop - start)
        end = starts[row + 2] * 1e-9 if row + 2 < len(starts) else time[-1] + 1e-9
        after = (time >= stop) & (time < end)
        vo[after] = 0.55 + (top - 0.55) * np.exp(-(time[after] - stop) / tau_falling)
    out = synthetic_out(bench_rows, [0.0, 0.5, 0.0, 0.5, 0.0], time)
    write_wave(tmp_path / "readout.txt", time,
               {"v(out)": out, "v(xcolumn.vo)": vo, "v(xcolumn.sfg)": out - SOURCE_GATE_V,
                "v(pd)": np.full_like(time, 0.55),
                "i(vdd)": np.full_like(time, -supply) if current is None else current(time)})
    return dict(post.readout(tmp_path, 1.8))


def preset_fall_ns(tau_rising, tau_falling, drift):
    """Settling of the fall after the preset row to the 0.6 mV band, in ns."""
    bench_rows = rows.BENCH_ROWS["readout"]
    starts, _ = rows.row_starts(bench_rows)
    held = (starts[4] - starts[3] - rows.ACC_RISE_NS) * 1e-9
    top = PRESET_STEP_V * (1 - math.exp(-held / tau_rising)) + drift * held
    return tau_falling * math.log(top / 0.6e-3) * 1e9


def test_readout_rows_hold_one_extended_preset_step():
    bench_rows = rows.BENCH_ROWS["readout"]
    assert [row.preset for row in bench_rows] == [False, False, False, True, False]
    assert bench_rows[3].extended and bench_rows[3].charge_e == 0
    assert post.falls(bench_rows) == [(2, 1), (4, 3)]


def test_readout_settling_is_the_worse_step_in_either_order(tmp_path):
    slow, fast = 40e-9, 20e-9
    first = synthetic_readout(tmp_path, slow, fast)
    second = synthetic_readout(tmp_path, fast, slow)
    rising = slow * math.log(PRESET_STEP_V / 0.6e-3) * 1e9
    assert first["settle_rising_ns"] == pytest.approx(rising, rel=0.01)
    assert first["settle_falling_ns"] == pytest.approx(preset_fall_ns(slow, fast, 0.0), rel=0.01)
    assert first["settle_ns"] == pytest.approx(rising, rel=0.01)
    assert second["settle_falling_ns"] == pytest.approx(preset_fall_ns(fast, slow, 0.0), rel=0.01)
    assert second["settle_ns"] == pytest.approx(second["settle_falling_ns"], rel=1e-9)
    assert second["settle_ns"] > second["settle_rising_ns"] * 1.5


@pytest.mark.parametrize("drift", [0.6e3, -0.6e3])
def test_readout_drift_is_left_out_of_settling_and_printed(tmp_path, drift):
    tau = 40e-9
    figures = synthetic_readout(tmp_path, tau, 20e-9, drift=drift)
    assert figures["settle_rising_ns"] == pytest.approx(tau * math.log(PRESET_STEP_V / 0.6e-3) * 1e9,
                                                         rel=0.02)
    assert figures["settle_step_v"] == pytest.approx(PRESET_STEP_V, abs=1e-4)
    assert figures["drift_mv_per_us"] == pytest.approx(drift * 1e-3, rel=1e-3)
    cf = 75000 * rows.ELECTRON / FULL_STEP_V
    assert figures["cf_ff"] == pytest.approx(cf * 1e15, rel=1e-3)
    assert figures["leakage_pa"] == pytest.approx(cf * drift * 1e12, rel=2e-3)


def test_readout_fall_unsettled_at_the_reset_sample_takes_the_whole_reset(tmp_path):
    tau_falling = 150e-9
    figures = synthetic_readout(tmp_path, 20e-9, tau_falling)
    assert figures["settle_falling_ns"] == pytest.approx(rows.RESET_SAMPLE_NS)
    left = PRESET_STEP_V * math.exp(-rows.RESET_SAMPLE_NS * 1e-9 / tau_falling)
    assert figures["fall_error_mv"] == pytest.approx(left * 1e3, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(rows.RESET_SAMPLE_NS)


def test_readout_power_and_signal(tmp_path):
    figures = synthetic_readout(tmp_path, 30e-9, 30e-9, supply=1e-3)
    assert figures["supply_ua"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["cds_fs_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["cds_dark_v"] == pytest.approx(0.0, abs=1e-9)


def test_readout_without_a_preset_row_fails(tmp_path, monkeypatch):
    synthetic_readout(tmp_path, 30e-9, 30e-9)
    monkeypatch.setitem(rows.BENCH_ROWS, "readout",
                        [rows.Row(0), rows.Row(75000), rows.Row(0), rows.Row(75000, True),
                         rows.Row(0, True)])
    with pytest.raises(MeasureError):
        post.readout(tmp_path, 1.8)


def test_readout_without_vo_fails(tmp_path):
    bench_rows = rows.BENCH_ROWS["readout"]
    _, total = rows.row_starts(bench_rows)
    time = np.arange(0, total * 1e-9, 1e-9)
    write_wave(tmp_path / "readout.txt", time, {"v(out)": np.zeros_like(time)})
    with pytest.raises(MeasureError):
        post.readout(tmp_path, 1.8)


def test_readout_read_levels_of_the_full_scale_row(tmp_path):
    figures = synthetic_readout(tmp_path, 30e-9, 30e-9)
    reset, signal = figures["out_reset_v"], figures["out_signal_v"]
    assert signal - reset == pytest.approx(figures["cds_fs_v"], abs=1e-9)
    assert figures["sfg_reset_v"] == pytest.approx(reset - SOURCE_GATE_V, abs=1e-9)
    assert figures["sfg_signal_v"] == pytest.approx(signal - SOURCE_GATE_V, abs=1e-9)


def test_readout_power_is_the_mean_supply_current_of_the_full_scale_row(tmp_path):
    # 1 mA, 1.5 mA over half of the full-scale row, and 5 mA in the rows around it
    def current(time):
        amps = np.full_like(time, 1e-3)
        amps[(time >= 3.75e-6) & (time < 5.25e-6)] = 1.5e-3
        amps[(time >= 1e-6) & (time < 2e-6)] = 5e-3
        amps[(time >= 7e-6) & (time < 8e-6)] = 5e-3
        return -amps
    figures = synthetic_readout(tmp_path, 30e-9, 30e-9, current=current)
    assert figures["supply_ua"] == pytest.approx(1250.0, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(1.8 * 1.25, rel=1e-3)


# CROSSTALK
def line_wave(bench_rows, time, level, shifts):
    """A supply line at `level` that moves by each row's shift from 20 ns after the reset
    sample to the end of the row."""
    starts, _ = rows.row_starts(bench_rows)
    line = np.full_like(time, level)
    for start, row, shift in zip(starts, bench_rows, shifts):
        line[(time >= (start + 720) * 1e-9) & (time < start * 1e-9 + row.length_ns() * 1e-9)] += shift
    return line


def crosstalk_wave(tmp_path, judged, others, vdd_shifts=None, vss_shifts=None):
    bench_rows = rows.BENCH_ROWS["crosstalk"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 72001)
    flat = [0.0] * len(bench_rows)
    write_wave(tmp_path / "crosstalk.txt", time,
               {"v(out)": synthetic_out(bench_rows, judged, time),
                "v(out_others)": synthetic_out(bench_rows, others, time),
                "v(vdd_row)": line_wave(bench_rows, time, 1.8, vdd_shifts or flat),
                "v(vss_row)": line_wave(bench_rows, time, 0.0, vss_shifts or flat)})
    return time


def crosstalk_levels(dark, bright_others, bright, all_bright, flush=0.05):
    """Judged column's CDS in the bench's rows from the cases it is compared in."""
    levels = {rows.Row(0): dark, rows.Row(0, others_e=75000): bright_others,
              rows.Row(75000): bright, rows.Row(75000, others_e=75000): all_bright}
    return [flush] + [levels[row] for row in rows.BENCH_ROWS["crosstalk"][1:]]


OTHERS = [0.05, 0.0, 0.6, 0.0, 0.6, 0.6]


def test_crosstalk_rows_pair_after_equal_rows():
    bench_rows = rows.BENCH_ROWS["crosstalk"]
    first, second = post.matched_pair(bench_rows, rows.Row(0, others_e=75000), rows.Row(0))
    assert bench_rows[first - 1] == bench_rows[second - 1]
    first, second = post.matched_pair(bench_rows, rows.Row(75000), rows.Row(75000, others_e=75000))
    assert bench_rows[first - 1] == bench_rows[second - 1]
    assert [row.others_e for row in bench_rows] == [75000 * (v == 0.6) for v in OTHERS]


@pytest.mark.parametrize("forward, reverse", [(0.4e-3, -0.25e-3), (-0.4e-3, 0.25e-3)])
def test_crosstalk_is_the_judged_column_against_its_own_in_a_uniform_row(tmp_path, forward, reverse):
    dark, full = -0.002, 0.58
    crosstalk_wave(tmp_path, crosstalk_levels(dark, dark + forward, full + reverse, full), OTHERS)
    figures = dict(post.crosstalk(tmp_path, 1.8))
    assert figures["crosstalk_mv"] == pytest.approx(forward * 1e3, abs=1e-6)
    assert figures["crosstalk_reverse_mv"] == pytest.approx(reverse * 1e3, abs=1e-6)
    assert figures["others_cds_fs_v"] == pytest.approx(0.6, abs=1e-9)


def test_crosstalk_ignores_the_flush_and_the_row_after_it_that_follows_a_bright_row(tmp_path):
    judged = crosstalk_levels(0.0, 0.0, 0.6, 0.6, flush=0.3)
    judged[4] = 0.1            # the rest alone after the judged column's full-scale row
    crosstalk_wave(tmp_path, judged, OTHERS)
    figures = dict(post.crosstalk(tmp_path, 1.8))
    assert figures["crosstalk_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["crosstalk_reverse_mv"] == pytest.approx(0.0, abs=1e-6)


def test_crosstalk_without_light_on_the_rest_of_the_row_fails(tmp_path):
    crosstalk_wave(tmp_path, crosstalk_levels(0.0, 0.0, 0.6, 0.6), [0.0] * 6)
    with pytest.raises(MeasureError, match="rest of the row"):
        post.crosstalk(tmp_path, 1.8)


@pytest.mark.parametrize("vdd_shift, vss_shift", [(0.6e-3, -0.5e-3), (-0.2e-3, 0.9e-3)])
def test_crosstalk_line_shifts_are_the_lit_row_against_the_dark_row(tmp_path, vdd_shift, vss_shift):
    # both lines also move by 0.1 mV in the dark row, which the figure must take out
    dark_rows = [0.1e-3 if row.others_e == 0 else 0.0 for row in rows.BENCH_ROWS["crosstalk"]]
    vdd = [d + (vdd_shift if row.others_e else 0.0)
           for d, row in zip(dark_rows, rows.BENCH_ROWS["crosstalk"])]
    vss = [d + (vss_shift if row.others_e else 0.0)
           for d, row in zip(dark_rows, rows.BENCH_ROWS["crosstalk"])]
    crosstalk_wave(tmp_path, crosstalk_levels(0.0, 0.0, 0.6, 0.6), OTHERS, vdd, vss)
    figures = dict(post.crosstalk(tmp_path, 1.8))
    assert figures["vdd_row_shift_mv"] == pytest.approx((vdd_shift - 0.1e-3) * 1e3, abs=1e-6)
    assert figures["vss_row_shift_mv"] == pytest.approx((vss_shift - 0.1e-3) * 1e3, abs=1e-6)


def test_crosstalk_without_the_supply_lines_fails(tmp_path):
    bench_rows = rows.BENCH_ROWS["crosstalk"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 72001)
    write_wave(tmp_path / "crosstalk.txt", time,
               {"v(out)": synthetic_out(bench_rows, crosstalk_levels(0, 0, 0.6, 0.6), time),
                "v(out_others)": synthetic_out(bench_rows, OTHERS, time),
                "v(vdd_row)": np.full_like(time, 1.8)})
    with pytest.raises(MeasureError, match="vss_row"):
        post.crosstalk(tmp_path, 1.8)


def test_crosstalk_without_the_second_column_fails(tmp_path):
    bench_rows = rows.BENCH_ROWS["crosstalk"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 72001)
    write_wave(tmp_path / "crosstalk.txt", time,
               {"v(out)": synthetic_out(bench_rows, crosstalk_levels(0, 0, 0.6, 0.6), time)})
    with pytest.raises(MeasureError, match="out_others"):
        post.crosstalk(tmp_path, 1.8)


def test_crosstalk_rows_whose_pairs_follow_unequal_rows_fail(monkeypatch):
    full = 75000
    unmatched = [rows.Row(0), rows.Row(0), rows.Row(0, others_e=full), rows.Row(full),
                 rows.Row(full, others_e=full)]
    with pytest.raises(MeasureError, match="0 pairs"):
        post.matched_pair(unmatched, rows.Row(full), rows.Row(full, others_e=full))
    doubled = [rows.Row(0), rows.Row(0), rows.Row(0, others_e=full), rows.Row(0),
               rows.Row(0), rows.Row(0, others_e=full)]
    with pytest.raises(MeasureError, match="4 pairs"):
        post.matched_pair(doubled, rows.Row(0, others_e=full), rows.Row(0))


def test_crosstalk_cut_short_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.crosstalk(tmp_path, 1.8)
    bench_rows = rows.BENCH_ROWS["crosstalk"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, 0.7 * total * 1e-9, 10001)
    write_wave(tmp_path / "crosstalk.txt", time,
               {"v(out)": np.full_like(time, 0.5), "v(out_others)": np.full_like(time, 0.5),
                "v(vdd_row)": np.full_like(time, 1.8), "v(vss_row)": np.zeros_like(time)})
    with pytest.raises(MeasureError):
        post.crosstalk(tmp_path, 1.8)


def test_crosstalk_garbled_wave_fails(tmp_path):
    (tmp_path / "crosstalk.txt").write_text("time v(out) v(out_others) v(vdd_row) v(vss_row)\n"
                                            "0 0.5 0.5 1.8 0\n1e-9 0.5 x 1.8 0\n"
                                            "2e-9 0.5 0.5 1.8 0\n")
    with pytest.raises(MeasureError):
        post.crosstalk(tmp_path, 1.8)
    assert post.main(["crosstalk", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1


# SUPPLY REJECTION
def supply_wave(tmp_path, levels, vdd=1.8, steps=None, early=False):
    """out from each row's CDS level, and vdd_column with each row's step between the
    samples (20 ns after the reset sample, or before it when early)."""
    bench_rows = rows.BENCH_ROWS["supply"]
    starts, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    supply = np.full_like(time, vdd)
    if steps is None:
        steps = [row.supply_step_v for row in bench_rows]
    for start, step in zip(starts, steps):
        up = start + (600.0 if early else 730.0)
        supply[(time >= up * 1e-9) & (time <= (start + 2900.0) * 1e-9)] += step
    write_wave(tmp_path / "supply.txt", time,
               {"v(out)": synthetic_out(bench_rows, levels, time), "v(vdd_column)": supply})


def supply_levels(reference, up, down, flush=0.03):
    return [flush, reference, reference + up, reference + 0.7e-3, reference + down]


@pytest.mark.parametrize("up, down", [(-2.3e-3, 1.1e-3), (0.9e-3, -2.6e-3)])
def test_supply_rejection_is_the_worse_step_in_either_order(tmp_path, up, down):
    supply_wave(tmp_path, supply_levels(-0.002, up, down))
    figures = dict(post.supply(tmp_path, 1.8))
    assert figures["supply_up_v_per_v"] == pytest.approx(up / 0.01, abs=1e-6)
    assert figures["supply_down_v_per_v"] == pytest.approx(down / -0.01, abs=1e-6)
    worse = max(abs(up), abs(down)) / 0.01
    assert figures["supply_rejection_v_per_v"] == pytest.approx(worse, abs=1e-6)


def test_supply_rejection_of_a_steady_column_is_zero(tmp_path):
    supply_wave(tmp_path, supply_levels(0.004, 0.0, 0.0, flush=0.2), vdd=1.62)
    figures = dict(post.supply(tmp_path, 1.62))
    assert figures["supply_rejection_v_per_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("steps", [[0, 0, 0, 0, 0], [0, 0, 0.005, 0, -0.01], [0, 0, 0.01, 0, 0.01]])
def test_supply_step_not_on_the_column_fails(tmp_path, steps):
    supply_wave(tmp_path, supply_levels(0.0, 1e-3, 1e-3), steps=steps)
    with pytest.raises(MeasureError, match="vdd_column"):
        post.supply(tmp_path, 1.8)


def test_supply_step_before_the_reset_sample_fails(tmp_path):
    supply_wave(tmp_path, supply_levels(0.0, 1e-3, 1e-3), early=True)
    with pytest.raises(MeasureError, match="not 0 mV"):
        post.supply(tmp_path, 1.8)


def test_supply_judged_at_the_wrong_supply_fails(tmp_path):
    supply_wave(tmp_path, supply_levels(0.0, 1e-3, 1e-3), vdd=1.8)
    with pytest.raises(MeasureError):
        post.supply(tmp_path, 1.62)


def test_supply_rows_without_a_step_down_fail(tmp_path, monkeypatch):
    supply_wave(tmp_path, supply_levels(0.0, 1e-3, 1e-3))
    monkeypatch.setitem(rows.BENCH_ROWS, "supply",
                        [rows.Row(0), rows.Row(0), rows.Row(0, supply_step_v=0.01), rows.Row(0)])
    with pytest.raises(MeasureError, match="step down"):
        post.supply(tmp_path, 1.8)


def test_supply_missing_or_without_the_supply_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.supply(tmp_path, 1.8)
    bench_rows = rows.BENCH_ROWS["supply"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 30001)
    write_wave(tmp_path / "supply.txt", time,
               {"v(out)": synthetic_out(bench_rows, [0.0] * 5, time)})
    with pytest.raises(MeasureError, match="vdd_column"):
        post.supply(tmp_path, 1.8)


# BLOOMING
def blooming_waves(tmp_path, bright, reference, clamp=-1.0, parked=0.55, skip=None, lift=0.0):
    """The two runs of the blooming bench: each judged row's CDS level and the bright
    photodiode's level, flat over the record. lift moves the whole of out in the bright run."""
    bench_rows = rows.BENCH_ROWS["blooming"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 30001)
    for run, levels, pd, shift in (("bright", bright, clamp, lift),
                                   ("reference", reference, parked, 0.0)):
        if run == skip:
            continue
        write_wave(tmp_path / f"blooming_{run}.txt", time,
                   {"v(out)": synthetic_out(bench_rows, [0.3] + levels, time) + shift,
                    "v(pd_bright)": np.full_like(time, pd)})


def test_blooming_rows_are_dark():
    assert [row.charge_e for row in rows.BENCH_ROWS["blooming"]] == [0, 0, 0]


def test_blooming_is_the_bright_run_against_the_reference(tmp_path):
    blooming_waves(tmp_path, [-0.0022, -0.0021], [-0.002, -0.002])
    figures = dict(post.blooming(tmp_path, 1.8))
    assert figures["blooming_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["blooming_row1_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["blooming_row2_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["dark_reference_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["bright_pd_v"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["reset_shift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("lift", [4e-3, -4e-3])
def test_blooming_prints_the_reset_shift_with_its_sign(tmp_path, lift):
    blooming_waves(tmp_path, [0.0, 0.0], [0.0, 0.0], lift=lift)
    figures = dict(post.blooming(tmp_path, 1.8))
    assert figures["reset_shift_mv"] == pytest.approx(lift * 1e3, abs=1e-6)
    assert figures["blooming_mv"] == pytest.approx(0.0, abs=1e-6)


def test_blooming_of_a_column_driven_to_its_rail_fails(tmp_path):
    # both samples at the rail read nearly equal, which alone would pass
    blooming_waves(tmp_path, [0.0, 0.0], [0.0, 0.0], lift=1.1)
    with pytest.raises(MeasureError, match="leaves its range"):
        post.blooming(tmp_path, 1.8)


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.5e-3), (-0.5e-3, 0.3e-3),
                                           (-0.3e-3, 0.5e-3), (0.5e-3, -0.3e-3)])
def test_blooming_takes_the_worse_row_with_its_sign(tmp_path, first, second):
    blooming_waves(tmp_path, [0.001 + first, 0.001 + second], [0.001, 0.001])
    worst = first if abs(first) > abs(second) else second
    assert dict(post.blooming(tmp_path, 1.8))["blooming_mv"] == pytest.approx(worst * 1e3, abs=1e-6)


def test_blooming_without_the_bright_pixel_lit_fails(tmp_path):
    blooming_waves(tmp_path, [0.0, 0.0], [0.0, 0.0], clamp=-0.5)
    with pytest.raises(MeasureError, match="bright photodiode"):
        post.blooming(tmp_path, 1.8)


def test_blooming_with_the_bright_pixel_lit_in_the_reference_fails(tmp_path):
    blooming_waves(tmp_path, [0.0, 0.0], [0.0, 0.0], parked=-1.0)
    with pytest.raises(MeasureError, match="reference run"):
        post.blooming(tmp_path, 1.8)


@pytest.mark.parametrize("skip", ["bright", "reference"])
def test_blooming_with_a_run_missing_fails(tmp_path, skip):
    blooming_waves(tmp_path, [0.0, 0.0], [0.0, 0.0], skip=skip)
    with pytest.raises(MeasureError, match=f"blooming_{skip}"):
        post.blooming(tmp_path, 1.8)


def test_blooming_garbled_or_cut_short_fails(tmp_path):
    blooming_waves(tmp_path, [0.0, 0.0], [0.0, 0.0])
    text = (tmp_path / "blooming_reference.txt").read_text().splitlines()
    (tmp_path / "blooming_reference.txt").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(MeasureError, match="outside the record"):
        post.blooming(tmp_path, 1.8)
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "blooming_reference.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        post.blooming(tmp_path, 1.8)

# GROUND REJECTION
def ground_wave(tmp_path, levels, steps=None, early=False):
    """out from each row's CDS level, and vss_column with each row's step against the
    array ground between the samples (or before the reset sample when early)."""
    bench_rows = rows.BENCH_ROWS["ground"]
    starts, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    ground = np.zeros_like(time)
    if steps is None:
        steps = [row.ground_step_v for row in bench_rows]
    for start, step in zip(starts, steps):
        up = start + (600.0 if early else 730.0)
        ground[(time >= up * 1e-9) & (time <= (start + 2900.0) * 1e-9)] += step
    write_wave(tmp_path / "ground.txt", time,
               {"v(out)": synthetic_out(bench_rows, levels, time), "v(vss_column)": ground})


def test_ground_rows_step_each_way_after_an_unstepped_dark_row():
    bench_rows = rows.BENCH_ROWS["ground"]
    assert [row.ground_step_v for row in bench_rows] == [0, 0, 0.01, 0, -0.01]
    assert not any(row.bright() or row.supply_step_v for row in bench_rows)


def test_ground_step_source_is_on_the_column_vss():
    text = rows.deck_sources(rows.BENCH_ROWS["ground"], "ground")
    step = [line for line in text.splitlines() if line.startswith("vground_step")]
    assert len(step) == 1 and step[0].split()[1:3] == ["vss_column", "vss"]
    assert "vsupply_step" not in text


@pytest.mark.parametrize("up, down", [(-0.34e-3, 0.12e-3), (0.09e-3, -0.41e-3)])
def test_ground_rejection_is_the_worse_step_in_either_order(tmp_path, up, down):
    reference = -0.002
    ground_wave(tmp_path, [0.03, reference, reference + up, reference + 0.7e-3, reference + down])
    figures = dict(post.ground(tmp_path, 1.8))
    assert figures["ground_up_v_per_v"] == pytest.approx(up / 0.01, abs=1e-6)
    assert figures["ground_down_v_per_v"] == pytest.approx(down / -0.01, abs=1e-6)
    worse = max(abs(up), abs(down)) / 0.01
    assert figures["ground_rejection_v_per_v"] == pytest.approx(worse, abs=1e-6)


def test_ground_rejection_of_a_steady_column_is_zero(tmp_path):
    ground_wave(tmp_path, [0.2, 0.004, 0.004, 0.004, 0.004])
    figures = dict(post.ground(tmp_path, 1.62))
    assert figures["ground_rejection_v_per_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("steps", [[0, 0, 0, 0, 0], [0, 0, 0.005, 0, -0.01], [0, 0, 0.01, 0, 0.01]])
def test_ground_step_not_on_the_column_fails(tmp_path, steps):
    ground_wave(tmp_path, [0.0, 0.0, 1e-3, 0.0, 1e-3], steps=steps)
    with pytest.raises(MeasureError, match="vss_column"):
        post.ground(tmp_path, 1.8)


def test_ground_step_before_the_reset_sample_fails(tmp_path):
    ground_wave(tmp_path, [0.0, 0.0, 1e-3, 0.0, 1e-3], early=True)
    with pytest.raises(MeasureError, match="not 0 mV"):
        post.ground(tmp_path, 1.8)


def test_ground_missing_garbled_or_without_the_ground_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.ground(tmp_path, 1.8)
    assert post.main(["ground", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
    bench_rows = rows.BENCH_ROWS["ground"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 30001)
    write_wave(tmp_path / "ground.txt", time,
               {"v(out)": synthetic_out(bench_rows, [0.0] * 5, time)})
    with pytest.raises(MeasureError, match="vss_column"):
        post.ground(tmp_path, 1.8)
    (tmp_path / "ground.txt").write_text("time v(out) v(vss_column)\n0 0.5 0\n1e-9 0.5 x\n"
                                         "2e-9 0.5 0\n")
    with pytest.raises(MeasureError):
        post.ground(tmp_path, 1.8)


def test_ground_step_on_the_supply_is_not_a_ground_step(tmp_path, monkeypatch):
    monkeypatch.setitem(rows.BENCH_ROWS, "ground", rows.BENCH_ROWS["supply"])
    ground_wave(tmp_path, [0.0, 0.0, 1e-3, 0.0, 1e-3], steps=[0, 0, 0.01, 0, -0.01])
    with pytest.raises(MeasureError, match="ground rows need exactly one step up"):
        post.ground(tmp_path, 1.8)

# BIAS PIN
def bias_wave(tmp_path, levels, steps=None, early=False, column=post.BIAS_STEP_COLUMN):
    """out from each row's CDS level, and the pin's extra current with each row's step
    between the samples (20 ns after the reset sample, or before it when early)."""
    bench_rows = rows.BENCH_ROWS["bias"]
    starts, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    current = np.zeros_like(time)
    if steps is None:
        steps = [row.bias_step_a for row in bench_rows]
    for start, step in zip(starts, steps):
        up = start + (600.0 if early else 730.0)
        current[(time >= up * 1e-9) & (time <= (start + 2900.0) * 1e-9)] += step
    write_wave(tmp_path / "bias.txt", time,
               {"v(out)": synthetic_out(bench_rows, levels, time), column: current})


def bias_levels(reference, up, down, flush=0.03):
    return [flush, reference, reference + up, reference + 0.7e-3, reference + down]


def test_bias_rows_step_the_pin_by_a_hundredth_both_ways():
    steps = [row.bias_step_a for row in rows.BENCH_ROWS["bias"]]
    assert steps == [0, 0, pytest.approx(0.1e-6), 0, pytest.approx(-0.1e-6)]
    assert all(row.charge_e == 0 for row in rows.BENCH_ROWS["bias"])


@pytest.mark.parametrize("up, down", [(10.1e-3, -10.6e-3), (-3.2e-3, 1.4e-3)])
def test_bias_sensitivity_is_the_worse_step_in_either_order(tmp_path, up, down):
    bias_wave(tmp_path, bias_levels(-0.002, up, down))
    figures = dict(post.bias(tmp_path, 1.8))
    assert figures["bias_up_mv_per_ua"] == pytest.approx(up * 1e3 / 0.1, abs=1e-4)
    assert figures["bias_down_mv_per_ua"] == pytest.approx(down * 1e3 / -0.1, abs=1e-4)
    worse = max(abs(up), abs(down)) * 1e3 / 0.1
    assert figures["bias_sensitivity_mv_per_ua"] == pytest.approx(worse, abs=1e-4)


def test_bias_sensitivity_of_a_steady_column_is_zero(tmp_path):
    bias_wave(tmp_path, bias_levels(0.004, 0.0, 0.0, flush=0.2))
    figures = dict(post.bias(tmp_path, 1.62))
    assert figures["bias_sensitivity_mv_per_ua"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("steps", [[0, 0, 0, 0, 0], [0, 0, 0.05e-6, 0, -0.1e-6],
                                   [0, 0, 0.1e-6, 0, 0.1e-6], [0, 0, 1e-6, 0, -1e-6]])
def test_bias_step_not_the_one_asked_for_fails(tmp_path, steps):
    bias_wave(tmp_path, bias_levels(0.0, 1e-3, 1e-3), steps=steps)
    with pytest.raises(MeasureError, match="extra current"):
        post.bias(tmp_path, 1.8)


def test_bias_step_before_the_reset_sample_fails(tmp_path):
    bias_wave(tmp_path, bias_levels(0.0, 1e-3, 1e-3), early=True)
    with pytest.raises(MeasureError, match="not 0 nA"):
        post.bias(tmp_path, 1.8)


def test_bias_rows_without_a_step_down_fail(tmp_path, monkeypatch):
    bias_wave(tmp_path, bias_levels(0.0, 1e-3, 1e-3))
    monkeypatch.setitem(rows.BENCH_ROWS, "bias",
                        [rows.Row(0), rows.Row(0), rows.Row(0, bias_step_a=0.1e-6), rows.Row(0)])
    with pytest.raises(MeasureError, match="step down"):
        post.bias(tmp_path, 1.8)


def test_bias_missing_garbled_or_without_the_step_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.bias(tmp_path, 1.8)
    bias_wave(tmp_path, bias_levels(0.0, 1e-3, 1e-3), column="v(ibias)")
    with pytest.raises(MeasureError, match="ibias_step"):
        post.bias(tmp_path, 1.8)
    (tmp_path / "bias.txt").write_text(f"time v(out) {post.BIAS_STEP_COLUMN}\n0 0.5 0\n"
                                       "1e-9 0.5 x\n2e-9 0.5 0\n")
    with pytest.raises(MeasureError, match="unreadable"):
        post.bias(tmp_path, 1.8)
    assert post.main(["bias", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1
