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


def test_dark_offset_is_signal_minus_reset(tmp_path):
    bench_rows = rows.BENCH_ROWS["dark"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    write_wave(tmp_path / "dark.txt", time, {"v(out)": synthetic_out(bench_rows, [0.3, -0.002], time)})
    figures = dict(post.dark(tmp_path, 1.8))
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["flush_cds_mv"] == pytest.approx(300.0, abs=1e-6)


def test_linearity_of_a_straight_line_is_zero_and_a_bow_is_seen(tmp_path):
    bench_rows = rows.BENCH_ROWS["linearity"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 200001)
    charge = np.array([r.charge_e for r in bench_rows[1:]])
    x = charge / charge[-1]
    straight = list(0.55 * x)
    write_wave(tmp_path / "linearity.txt", time,
               {"v(out)": synthetic_out(bench_rows, [0.2] + straight, time)})
    assert dict(post.linearity(tmp_path, 1.8))["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    bowed = list(0.55 * x + 0.55 * 0.003 * 4 * x * (1 - x))
    write_wave(tmp_path / "linearity.txt", time,
               {"v(out)": synthetic_out(bench_rows, [0.2] + bowed, time)})
    assert dict(post.linearity(tmp_path, 1.8))["inl_pct"] == pytest.approx(0.3, rel=1e-3)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.dark(tmp_path, 1.8)
    assert post.main(["dark", "--folder", str(tmp_path), "--vdd", "1.8"]) == 1


def test_main_needs_a_folder_and_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["dark"]) == 2


def synthetic_readout(tmp_path, tau_rising, tau_falling, supply=1e-3):
    """vo steps 0.6 V up at acc rise in row 3 and back down in row 4, first order."""
    bench_rows = rows.BENCH_ROWS["readout"]
    _, total = rows.row_starts(bench_rows)
    time = np.arange(0, total * 1e-9, 0.5e-9)
    windows = rows.settle_windows(bench_rows)
    vo = np.full_like(time, 0.55)
    for row, tau, sign in ((3, tau_rising, 1), (4, tau_falling, -1)):
        start = windows[row][0] * 1e-9
        base = 0.55 if sign > 0 else 1.15
        after = time >= start
        vo[after] = base + sign * 0.6 * (1 - np.exp(-(time[after] - start) / tau))
    out = synthetic_out(bench_rows, [0.0, 0.5, 0.0, 0.5, 0.0], time)
    write_wave(tmp_path / "readout.txt", time,
               {"v(out)": out, "v(xcolumn.vo)": vo, "v(pd)": np.full_like(time, 0.55),
                "i(vdd)": np.full_like(time, -supply)})
    return dict(post.readout(tmp_path, 1.8))


def test_readout_settling_is_the_worse_step_in_either_order(tmp_path):
    import math
    slow, fast = 40e-9, 20e-9
    first = synthetic_readout(tmp_path, slow, fast)
    second = synthetic_readout(tmp_path, fast, slow)
    expected = slow * math.log(1000) * 1e9
    assert first["settle_ns"] == pytest.approx(expected, rel=0.01)
    assert second["settle_ns"] == pytest.approx(expected, rel=0.01)
    assert first["settle_rising_ns"] == pytest.approx(second["settle_falling_ns"], rel=0.01)
    assert first["settle_falling_ns"] == pytest.approx(fast * math.log(1000) * 1e9, rel=0.01)


def test_readout_power_and_signal(tmp_path):
    figures = synthetic_readout(tmp_path, 30e-9, 30e-9, supply=1e-3)
    assert figures["supply_ua"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.8 * (1e-3 + 10e-6) * 1e3, rel=1e-6)
    assert figures["cds_fs_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["cds_dark_v"] == pytest.approx(0.0, abs=1e-9)
