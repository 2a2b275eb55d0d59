import numpy as np
import pytest

from lepca import rows
from lepca.rows import Row


def as_numbers(points, vdd=1.8):
    return [(t, vdd if v == "{vdd}" else float(v)) for t, v in points]


def level_at(points, t_ns, vdd=1.8):
    times, values = zip(*as_numbers(points, vdd))
    return float(np.interp(t_ns, times, values))


def test_reset_and_reset_sample_start_high():
    points = rows.phase_points([Row(0), Row(0)], "rst")
    assert level_at(points, 0.0) == 1.8
    assert level_at(points, 399.0) == 1.8
    assert level_at(points, 402.0) == 0.0
    assert level_at(points, 3200.0) == 1.8
    shr = rows.phase_points([Row(0)], "shr")
    assert level_at(shr, 0.0) == 1.8 and level_at(shr, 690.0) == 1.8 and level_at(shr, 710.0) == 0.0


@pytest.mark.parametrize("bench", sorted(rows.BENCH_ROWS))
def test_reset_sample_capacitor_is_on_whenever_reset_is(bench):
    bench_rows = rows.BENCH_ROWS[bench]
    rst = rows.phase_points(bench_rows, "rst")
    shr = rows.phase_points(bench_rows, "shr")
    _, total = rows.row_starts(bench_rows)
    for t in np.arange(0.0, total, 0.5):
        if level_at(rst, t) > 0.0:
            assert level_at(shr, t) == 1.8, f"rst without shr at {t} ns"
    starts, _ = rows.row_starts(bench_rows)
    for start in starts[1:]:
        assert level_at(shr, start - 5.0) == 1.8 and level_at(rst, start - 5.0) == 0.0


def acc_level_at(points, t_ns, high=1.3):
    return level_at([(t, str(high) if v == rows.ACC_HIGH else v) for t, v in points], t_ns)


def test_acc_rests_below_the_pwell_after_the_reset_window():
    points = rows.acc_points([Row(0), Row(0)])
    assert acc_level_at(points, 100.0) == pytest.approx(-0.5)
    assert acc_level_at(points, 300.0) == pytest.approx(-1.2)
    assert acc_level_at(points, 1000.0) == pytest.approx(1.3)
    assert acc_level_at(points, 2000.0) == pytest.approx(-1.2)
    assert acc_level_at(points, 2990.0) == pytest.approx(-0.5)
    assert acc_level_at(points, 3199.0) == pytest.approx(-0.5)
    assert acc_level_at(points, 3500.0) == pytest.approx(-1.2)
    assert acc_level_at(points, 4000.0) == pytest.approx(1.3)


def test_samples_bracket_the_transfer():
    row = Row(0)
    assert row.intervals("shr")[0][1] < row.intervals("acc")[0][0]
    assert row.intervals("shs")[0][1] - row.intervals("acc")[0][1] == 250.0
    assert row.intervals("rd")[0][0] > row.intervals("shs")[0][1]


def test_extended_row_holds_acc_and_shs_and_shifts_the_rest():
    normal, extended = Row(0), Row(0, True)
    assert extended.intervals("acc")[0][1] - normal.intervals("acc")[0][1] == 1000.0
    assert extended.intervals("shs")[0][1] - normal.intervals("shs")[0][1] == 2000.0
    assert extended.intervals("rst") == normal.intervals("rst")
    assert extended.intervals("selr")[0][0] - normal.intervals("selr")[0][0] == 2000.0
    assert extended.length_ns() == 5000.0


def test_read_times_follow_row_lengths():
    reads = rows.read_times([Row(0), Row(0, True), Row(0)])
    assert reads[0] == (2090.0, 2840.0)
    assert reads[1] == (3000.0 + 4090.0, 3000.0 + 4840.0)
    assert reads[2] == (8000.0 + 2090.0, 8000.0 + 2840.0)


def test_photocurrent_carries_each_row_charge():
    bench_rows = [Row(0), Row(75000), Row(30000)]
    times, values = zip(*[(t * 1e-9, float(v)) for t, v in rows.photo_points(bench_rows)])
    starts, _ = rows.row_starts(bench_rows)
    for start, row in zip(starts, bench_rows):
        inside = [(t, v) for t, v in zip(times, values)
                  if start * 1e-9 <= t <= (start + row.length_ns()) * 1e-9]
        t, v = zip(*inside)
        charge = np.trapezoid(v, t) / rows.ELECTRON
        assert charge == pytest.approx(row.charge_e, rel=2e-3, abs=1.0)


def test_generated_sources_are_current():
    import pathlib
    assert rows.main([str(pathlib.Path(__file__).parent.parent / "benches" / "lib"), "--check"]) == 0


def test_check_reports_a_stale_file(tmp_path):
    rows.main([str(tmp_path)])
    (tmp_path / "rows_dark.spice").write_text("* edited\n")
    assert rows.main([str(tmp_path), "--check"]) == 1


def test_unknown_phase_is_an_error():
    with pytest.raises(KeyError):
        rows.phase_points([Row(0)], "rstb")


def test_pre_holds_sfg_until_the_reset_read_and_never_during_a_read():
    points = rows.phase_points([Row(0), Row(0)], "pre")
    # held from the start of each row, released 50 ns before selr rises
    assert level_at(points, 1.0) == 1.8 and level_at(points, 1499.0) == 1.8
    assert level_at(points, 3002.0) == 1.8
    for phase in ("selr", "sels"):
        for rise, fall in Row(0).intervals(phase):
            assert level_at(points, rise) == 0.0 and level_at(points, fall) == 0.0
            assert level_at(points, (rise + fall) / 2) == 0.0
    assert Row(0).intervals("selr")[0][0] - Row(0).intervals("pre")[0][1] == 50.0


def test_dark_memory_and_linearity_rows_start_with_a_dark_flush():
    for name in ("dark", "memory", "linearity"):
        assert rows.BENCH_ROWS[name][0] == Row(0)


# TWO-COLUMN AND SUPPLY ROWS
def test_crosstalk_and_supply_rows_start_with_a_dark_flush():
    for name in ("crosstalk", "supply"):
        assert rows.BENCH_ROWS[name][0] == Row(0)


def test_supply_step_lies_between_the_samples_with_10_ns_ramps():
    bench_rows = [Row(0), Row(0, supply_step_v=0.01), Row(0, supply_step_v=-0.01)]
    points = rows.supply_points(bench_rows)
    for start, step in ((3000.0, 0.01), (6000.0, -0.01)):
        assert level_at(points, start + rows.RESET_SAMPLE_NS) == 0.0
        assert level_at(points, start + 719.0) == 0.0
        assert level_at(points, start + 725.0) == pytest.approx(step / 2)
        assert level_at(points, start + 730.0) == pytest.approx(step)
        for read in (rows.READ_RESET_NS, rows.READ_SIGNAL_NS, 2900.0):
            assert level_at(points, start + read) == pytest.approx(step)
        assert level_at(points, start + 2905.0) == pytest.approx(step / 2)
        assert level_at(points, start + 2910.0) == 0.0
    assert all(float(v) == 0.0 for t, v in points if t < 3000.0)


def test_supply_step_of_an_extended_row_goes_back_after_its_reads():
    points = rows.supply_points([Row(0, True, supply_step_v=0.01)])
    reset_read, signal_read = rows.read_times([Row(0, True)])[0]
    assert level_at(points, 730.0) == pytest.approx(0.01)
    assert level_at(points, signal_read) == pytest.approx(0.01)
    assert level_at(points, 4910.0) == 0.0


def test_photocurrent_of_the_rest_of_the_row_is_its_own():
    bench_rows = [Row(0), Row(0, others_e=75000), Row(75000)]
    others = rows.photo_points(bench_rows, [row.others_e for row in bench_rows])
    times, values = zip(*[(t * 1e-9, float(v)) for t, v in others])
    first = [(t, v) for t, v in zip(times, values) if t <= 6e-6]
    charge = np.trapezoid([v for _, v in first], [t for t, _ in first]) / rows.ELECTRON
    assert charge == pytest.approx(75000, rel=2e-3)
    assert all(v == 0.0 for t, v in zip(times, values) if t > 6.01e-6)
    assert level_at(rows.photo_points(bench_rows), 3400.0) == 0.0
    assert level_at(rows.photo_points(bench_rows), 6400.0) > 0.0


def test_photocurrent_needs_one_charge_for_each_row():
    with pytest.raises(ValueError):
        rows.photo_points([Row(0), Row(0)], [0.0])


def test_second_photocurrent_and_supply_step_only_where_rows_ask():
    plain = rows.deck_sources([Row(0), Row(75000)], "plain")
    assert "iphoto_others" not in plain and "vsupply_step" not in plain
    crosstalk = rows.deck_sources(rows.BENCH_ROWS["crosstalk"], "crosstalk")
    assert "\niphoto_others pd_others vss pwl(" in crosstalk
    assert "vsupply_step" not in crosstalk
    supply = rows.deck_sources(rows.BENCH_ROWS["supply"], "supply")
    assert "\nvsupply_step vdd_column vdd pwl(" in supply
    assert "iphoto_others" not in supply


def test_crosstalk_rows_hold_each_case_of_the_two_columns():
    states = {(row.charge_e, row.others_e) for row in rows.BENCH_ROWS["crosstalk"][1:]}
    assert states == {(0, 0), (0, 75000), (75000, 0), (75000, 75000)}


def test_supply_rows_step_up_and_down_by_10_mv():
    steps = sorted(row.supply_step_v for row in rows.BENCH_ROWS["supply"])
    assert steps == [-0.01, 0.0, 0.0, 0.0, 0.01]
    assert all(row.charge_e == 0 for row in rows.BENCH_ROWS["supply"])


def test_a_parked_pixel_stays_on_the_off_rail():
    bench_rows = [Row(0), Row(75000, True)]
    parked = rows.acc_points(bench_rows, read=False)
    assert {value for _, value in parked} == {"-0.5", "-1.2"}
    assert acc_level_at(parked, 1000.0) == pytest.approx(-1.2)
    assert acc_level_at(parked, 3100.0) == pytest.approx(-0.5)
    lines = rows.deck_sources(bench_rows, "test", parked=True).splitlines()
    assert f"vacc_parked_src acc_parked_src 0 pwl({rows._pwl(parked)})" in lines
    assert "racc_parked_src acc_parked_src acc_parked 1k" in lines
    assert not [line for line in rows.deck_sources(bench_rows, "test").splitlines()
                if "parked" in line]


def test_acc_high_of_an_extended_row_ends_before_the_next_reset_window():
    bench_rows = [Row(0, True), Row(0)]
    points = rows.acc_points(bench_rows)
    assert acc_level_at(points, 2090.0) == pytest.approx(1.3)
    assert acc_level_at(points, 2200.0) == pytest.approx(-1.2)
    assert acc_level_at(points, 4990.0) == pytest.approx(-0.5)


def test_blooming_rows_are_short_and_dark():
    bench_rows = rows.BENCH_ROWS["blooming"]
    assert len(bench_rows) == 3 and not any(row.bright() for row in bench_rows)
