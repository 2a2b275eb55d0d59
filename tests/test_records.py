import math
import pathlib

import numpy as np
import pytest

from lepca import measure, model, modelbench, plots, records, rows
from lepca.measure import BOLTZMANN, ELECTRON, MeasureError
from lepca.records import Outcome, RecordError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "records_cells.spice").read_text()
PIXEL = (ROOT / "benches" / "lib" / "bench_pixel.spice").read_text()
KT = BOLTZMANN * 300.15


def changed_lines(before, after):
    """Lines removed and lines added, in order."""
    old, new = before.splitlines(), after.splitlines()
    return [line for line in old if line not in new], [line for line in new if line not in old]


def amplifier(**changes):
    values = dict(dc_gain=4e4, unity_hz=1.6e8, white_v2_hz=2e-17)
    values.update(changes)
    return model.Amplifier(**values)


def column(**changes):
    values = dict(amplifier=amplifier(), cf=20e-15, c_input=0.67e-12, c_photodiode=15e-15,
                  r_reset=400.0, r_access=2e3, r_gate=3e3, c_hold=1.5e-12,
                  reset_amplifier=amplifier(unity_hz=1.5e8),
                  signal_amplifier=amplifier(unity_hz=1.7e8),
                  transfer_amplifier=amplifier(unity_hz=1.8e8))
    values.update(changes)
    return model.Column(**values)


# COMPENSATION CAPACITOR
@pytest.mark.parametrize("factor", [2, 4])
def test_cc_copies_exactly_the_two_halves(factor):
    text = records.scale_compensation(CELLS, factor)
    removed, added = changed_lines(CELLS, text)
    assert removed == []
    assert len(added) == 2 * (factor - 1)
    assert all(line.split()[1:] == ["xota_comp", "vo", records.MIM, "l=12.5", "w=29.6"]
               for line in added)
    names = [line.split()[0] for line in text.splitlines() if line[:1] in ("X", "x", "C")]
    assert len(set(names)) == len(names)
    assert text.count(".subckt lepca_cds") == 1 and "xcap_s vo bottom_s" in text
    cc = [mim for mim in records.mim_lines(text.splitlines(), "lepca_core") if "vo" in mim.nodes]
    assert sum(m.w * m.l for m in cc) == pytest.approx(factor * 29.6 * 25 + 20 * 20)


def test_cc_by_one_leaves_the_netlist_alone():
    assert records.scale_compensation(CELLS, 1) == CELLS


def test_cc_needs_a_whole_factor():
    with pytest.raises(RecordError, match="whole factor"):
        records.scale_compensation(CELLS, 1.5)


def test_cc_missing_half_fails():
    text = "\n".join(line for line in CELLS.splitlines() if not line.startswith("X333"))
    with pytest.raises(RecordError, match="no MIM lines of Cc"):
        records.scale_compensation(text, 2)


def test_cc_of_another_size_fails():
    with pytest.raises(RecordError, match="no MIM lines of Cc"):
        records.scale_compensation(CELLS.replace("l=12.5 w=29.6", "l=12.5 w=20"), 2)


def test_cc_only_in_the_core():
    text = CELLS.replace(".subckt lepca_core", ".subckt lepca_other")
    with pytest.raises(RecordError, match="subcircuit lepca_core"):
        records.scale_compensation(text, 2)


def test_schematic_sizes_are_the_drawn_ones():
    assert records.schematic_size(ROOT / "circuits" / "lepca_ota.spice", "Xcc") == (29.6, 25.0)
    assert records.schematic_size(ROOT / "circuits" / "lepca_core.spice", "Xcf") == (2.85, 2.85)
    with pytest.raises(RecordError):
        records.schematic_size(ROOT / "circuits" / "lepca_core.spice", "Xnone")


# FEEDBACK CAPACITOR
def test_cf_changes_exactly_its_line():
    text = records.set_feedback(CELLS, 4.0)
    removed, added = changed_lines(CELLS, text)
    assert removed == ["X28 bl vfb sky130_fd_pr__cap_mim_m3_1 l=2.85 w=2.85"]
    assert added == ["X28 bl vfb sky130_fd_pr__cap_mim_m3_1 l=4 w=4"]


def test_cf_missing_fails():
    text = "\n".join(line for line in CELLS.splitlines() if not line.startswith("X28"))
    with pytest.raises(RecordError, match="0 MIM lines between bl and vfb"):
        records.set_feedback(text, 4.0)


def test_cf_twice_fails():
    text = CELLS.replace("C0 bl vfb 1.1f", "X29 vfb bl sky130_fd_pr__cap_mim_m3_1 l=1 w=1")
    with pytest.raises(RecordError, match="2 MIM lines between bl and vfb"):
        records.set_feedback(text, 4.0)


def test_cf_of_another_size_fails():
    with pytest.raises(RecordError, match="in the schematic"):
        records.set_feedback(CELLS.replace("l=2.85 w=2.85", "l=3 w=3"), 4.0)


# BITLINE
def test_bitline_changes_exactly_its_line():
    text = records.set_bitline(PIXEL, 27.24)
    removed, added = changed_lines(PIXEL, text)
    assert removed == ["xcb bl vss sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15"]
    assert added == ["xcb bl vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24"]


def test_bitline_missing_fails():
    with pytest.raises(RecordError, match="bench_bitline"):
        records.set_bitline(PIXEL.replace("bench_bitline", "bench_line"), 20.0)
    text = PIXEL.replace("xcb bl vss", "* xcb bl vss")
    with pytest.raises(RecordError, match="0 MIM lines in bench_bitline"):
        records.set_bitline(text, 20.0)


def test_a_continued_mim_line_fails():
    text = PIXEL.replace("w=18.15 l=18.15", "w=18.15\n+ l=18.15")
    with pytest.raises(RecordError, match="over two lines"):
        records.set_bitline(text, 20.0)


def test_resize_needs_one_w_and_one_l():
    assert records.resize("x1 a b m w=1 l=2", 3, 4) == "x1 a b m w=3 l=4"
    with pytest.raises(RecordError):
        records.resize("x1 a b m l=2", 3, 4)


# MIM SIZE
def test_mim_capacitance_of_the_bench_bitline():
    assert records.mim_capacitance(18.15, 18.15) == pytest.approx(669.78e-15, rel=1e-4)
    assert records.mim_capacitance(2.85, 2.85) == pytest.approx(18.0e-15, rel=1e-4)


def test_mim_side_doubles_with_four_times_the_capacitance():
    side = records.mim_side(0.3e-12)
    assert records.mim_capacitance(side, side) == pytest.approx(0.3e-12, rel=2e-3)
    assert records.mim_side(1.2e-12) + 0.15 == pytest.approx(2 * (side + 0.15), rel=2e-3)
    with pytest.raises(RecordError):
        records.mim_side(1e-15)


# RUN FILES
def test_header_conditions(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss\n.option seed=1\n.temp -20\n.param vdd=1.62\n")
    assert records.header_conditions(path) == (1.62, -20.0)
    path.write_text("* ss\n.param vdd=1.62\n")
    with pytest.raises(RecordError, match="no .temp"):
        records.header_conditions(path)
    with pytest.raises(RecordError, match="no such file"):
        records.header_conditions(tmp_path / "none.spice")


def test_garbled_figures_fail(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("settle_ns = 25O\n")
    with pytest.raises(RecordError, match="unreadable"):
        records.figures_of(path)
    path.write_text("settle_rising_ns = 250\n")
    with pytest.raises(RecordError, match="no figure settle_ns"):
        records.figure(records.figures_of(path), "settle_ns", path)


def test_readout_case_without_the_run_files_fails(tmp_path):
    run = tmp_path / "readout" / "spec" / "readout" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(PIXEL)
    with pytest.raises(RecordError, match="cells.spice: no such file"):
        records.readout_case(tmp_path / "case", run, 20.0)


def test_a_bench_that_does_not_exist_fails(tmp_path):
    with pytest.raises(RecordError, match="exit 2"):
        records.signoff_sim("nobench", tmp_path / "out")


def test_a_failure_is_kept_as_its_message():
    def broken():
        raise MeasureError("no value for open_cf")
    outcome = records.attempt(broken)
    assert outcome.value is None and outcome.error == "MeasureError: no value for open_cf"


# MODEL
def test_bandwidth_scales_every_phase_by_one_factor():
    changed = records.with_bandwidth(column(), 1.6e4)
    assert changed.amplifier.unity_hz == pytest.approx(1.6e4)
    assert changed.reset_amplifier.unity_hz == pytest.approx(1.5e4)
    assert changed.signal_amplifier.unity_hz == pytest.approx(1.7e4)
    assert changed.transfer_amplifier.unity_hz == pytest.approx(1.8e4)
    assert changed.transfer_amplifier.dc_gain == 4e4


def test_reset_levels_are_kt_c_in_electrons():
    slow, fast = records.reset_levels(column(temperature_c=27.0))
    assert slow == pytest.approx(math.sqrt(KT * 0.69e-12) / ELECTRON, rel=1e-6)
    assert slow == pytest.approx(330, rel=0.03)
    assert fast == pytest.approx(57, rel=0.03)


def test_slow_sweep_end_leaves_the_bitline_kt_c():
    quiet = column(temperature_c=27.0, r_reset=1e3)
    (gbw, cds, without, reset, switch, _), = records.bandwidth_sweep(quiet, [1e3])
    assert gbw == 1e3
    assert reset == pytest.approx(math.sqrt(KT * 0.69e-12) / ELECTRON, rel=0.02)
    assert without > reset > 4 * cds
    assert switch == pytest.approx(reset, rel=0.01)


def test_bitline_moves_c_input_by_its_change():
    changed = records.with_bitline(column(), 1.5e-12, 0.67e-12)
    assert changed.c_input == pytest.approx(1.5e-12)
    assert records.with_bitline(column(c_input=0.85e-12), 0.3e-12, 0.67e-12).c_input == \
        pytest.approx(0.48e-12)


def test_settling_of_a_single_pole():
    single = column(transfer_amplifier=amplifier(dc_gain=1e6, unity_hz=1e8))
    beta = single.beta(transfer=True)
    expected = math.log(1 / modelbench.BAND_FRACTION) / (2 * math.pi * beta * 1e8) * 1e9
    assert records.settle_ns(single) == pytest.approx(expected, rel=0.01)


def test_transfer_table_of_a_flat_gain_is_straight():
    flat = column()
    charges = np.linspace(0, rows.FULL_SCALE_E, 11)
    vo, gain, error, deviation = records.transfer_table(flat, ([0.5, 1.3], [1e4, 1e4]), charges)
    assert vo[-1] - vo[0] == pytest.approx(rows.FULL_SCALE_E * ELECTRON / 20e-15
                                           / (1 + 1 / (flat.beta() * 1e4)), rel=1e-9)
    assert error == pytest.approx(1 / (flat.beta() * 1e4))
    assert np.allclose(deviation, 0, atol=1e-9)


def test_transfer_table_bows_down_for_a_rising_gain_and_up_for_a_falling_one():
    charges = np.linspace(0, rows.FULL_SCALE_E, 11)
    _, _, rising_error, rising = records.transfer_table(column(), ([0.5, 1.3], [300, 3000]),
                                                        charges)
    _, _, falling_error, falling = records.transfer_table(column(), ([0.5, 1.3], [3000, 300]),
                                                          charges)
    assert rising_error[0] > rising_error[-1] and falling_error[0] < falling_error[-1]
    assert rising[5] < 0 < falling[5]

    # vo solved apart by bisection on vo - vref = Q/Cf/(1 + 1/(beta A(vo)))
    beta = column().beta()
    solved = []
    for charge in charges * ELECTRON:
        low, high = 0.55, 1.3
        for _ in range(60):
            middle = (low + high) / 2
            gain = np.interp(middle, [0.5, 1.3], [300, 3000])
            if middle - 0.55 - charge / 20e-15 / (1 + 1 / (beta * gain)) > 0:
                high = middle
            else:
                low = middle
        solved.append(low)
    _, _, expected = measure.endpoint_deviation_pct(charges, solved)
    assert rising == pytest.approx(expected, abs=1e-3)


# LINEARITY BENCH
def linearity_run(folder, bow):
    """A linearity run whose CDS outputs bow by `bow` V at mid-scale."""
    bench_rows = rows.BENCH_ROWS["linearity"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 60001)
    out = np.full_like(time, 0.5)
    for (reset, signal), row in zip(rows.read_times(bench_rows), bench_rows):
        share = row.charge_e / rows.FULL_SCALE_E
        out[(time > (reset + 20) * 1e-9) & (time <= (signal + 5) * 1e-9)] = \
            0.5 + 0.6 * share + 4 * bow * share * (1 - share)
    with open(folder / "linearity.txt", "w") as handle:
        handle.write("time v(out)\n")
        for t, v in zip(time, out):
            handle.write(f"{t:.12e} {v:.12e}\n")


def test_linearity_levels_of_a_known_bow(tmp_path):
    linearity_run(tmp_path, 0.6e-3)
    (tmp_path / "post.log").write_text("inl_pct = 0.1\ncds_zero_v = 0\n")
    charges, cds, inl = records.linearity_levels(tmp_path)
    assert list(charges) == [rows.FULL_SCALE_E * k / 4 for k in range(5)]
    assert cds[-1] - cds[0] == pytest.approx(0.6, rel=1e-6)
    assert inl == 0.1


def test_linearity_levels_must_give_the_printed_inl(tmp_path):
    linearity_run(tmp_path, 0.6e-3)
    (tmp_path / "post.log").write_text("inl_pct = 0.2\n")
    with pytest.raises(RecordError, match="inl_pct = 0.2"):
        records.linearity_levels(tmp_path)


def test_linearity_levels_without_a_wave_fail(tmp_path):
    (tmp_path / "post.log").write_text("inl_pct = 0.1\n")
    with pytest.raises(MeasureError, match="linearity.txt"):
        records.linearity_levels(tmp_path)


def test_summary_names_what_the_model_leaves_out_only_when_far_apart():
    assert "within a factor of 2" in records.table_summary(0.08, 0.11)
    assert "channel charge" in records.table_summary(0.004, 0.11)
    assert "channel charge" in records.table_summary(0.3, 0.11)


# RECORDS
def test_the_bench_check_holds_the_nominal_case_to_the_printed_figures(tmp_path):
    case = records.Case(column(temperature_c=27.0), {}, (), {"read_noise_e": 137.68})
    noise = model.noise(case.column).read_noise_e
    log = tmp_path / "command.log"
    log.write_text(f"model_read_noise_e = {noise:.6g}\nestimate_read_noise_e = 137.68\n")
    outcome, text = records.check_against_bench(Outcome(case), log)
    assert not outcome.error and "repeats the model bench" in text
    log.write_text(f"model_read_noise_e = {2 * noise:.6g}\nestimate_read_noise_e = 137.68\n")
    outcome, text = records.check_against_bench(Outcome(case), log)
    assert "model_read_noise_e" in outcome.error and text == ""


def test_a_table_reads_back_through_the_plot_parser(tmp_path):
    path = tmp_path / "record.md"
    path.write_text("\n".join(["# Record", ""] + records.table(["a (e-)", "b"],
                                                              [("1.5", "2"), ("3", "-4")])))
    assert plots.record_table(path, ["a (e-)", "b"]).tolist() == [[1.5, 2.0], [3.0, -4.0]]


def test_a_failed_nominal_case_is_written_as_a_failure(tmp_path):
    path = tmp_path / "model_bandwidth.md"
    context = {"runs": "build/records/make", "corner": "tt", "cb": 0.67e-12}
    nominal = Outcome(error="RecordError: the model bench failed")
    assert not records.bandwidth_record(path, context, nominal, {1: nominal}, "")
    text = path.read_text()
    assert text.startswith("# Read noise against the OTA's bandwidth")
    assert "## Failures" in text and "the model bench failed" in text
    with pytest.raises(plots.PlotError):
        plots.bandwidth_tables(path)


def test_a_failed_point_is_left_out_of_the_table_and_listed(tmp_path):
    path = tmp_path / "model_feedback.md"
    context = {"runs": "build/records/make", "corner": "tt", "cb": 0.67e-12}
    case = records.Case(column(temperature_c=27.0), {}, (), {"read_noise_e": 140.0,
                                                              "cf_ff": 20.0})
    cases = {10e-15: Outcome(error="MeasureError: ngspice failed"),
             34e-15: Outcome(error="MeasureError: ngspice failed")}
    assert not records.feedback_record(path, context, Outcome(case), cases)
    text = path.read_text()
    assert "- Cf MIM 10 fF: MeasureError: ngspice failed" in text
    points = plots.record_table(path, ["MIM side (um)", "Cf, block runs (fF)",
                                       "Cf, estimate (fF)", "model (e-)", "model sweep (e-)",
                                       "estimate (e-)", "model against estimate (%)"])
    assert points.shape == (1, 7)
    assert points[0, 0] == 2.85


# FROZEN CHARGE SHARES
def test_sweep_shares_add_to_the_frozen_charge():
    for line in records.bandwidth_sweep(column(temperature_c=27.0), [1e4, 1e8]):
        gbw, cds, without, frozen, switch, amplifier_share = line
        assert frozen == pytest.approx(math.hypot(switch, amplifier_share), rel=1e-9)
        assert without > frozen


def test_shares_note_names_both_shares():
    note = records.shares_note((3e3, 73.1, 392.4, 384.7, 375.4, 84.0), 375.4)
    assert note == ("At 3 kHz the switch's share of the frozen charge is 375 e-, against 375 e- "
                    "for kT (C_in + Cf), and the amplifier's share is 84 e-.")


@pytest.mark.xfail(strict=True, reason="listed miss: model.reset_charge_densities adds the reset "
                   "switch's noise to whatever input current the reset amplifier carries, so a "
                   "current measured with rst closed counts the switch twice; the model bench "
                   "gives the reset amplifier the current measured with rst open")
def test_slow_reset_with_the_current_as_measured_leaves_kt_c():
    flat = 4 * KT / 400.0
    measured = amplifier(unity_hz=3e3, current_table=((1.0, 1e10), (flat, flat)))
    slow = column(temperature_c=27.0, r_reset=400.0, reset_amplifier=measured)
    frozen = model.noise(slow, cds=False).reset_e
    assert frozen == pytest.approx(math.sqrt(KT * 0.69e-12) / ELECTRON, rel=0.05)


# READOUT STEP
def readout_run(folder, height, tau=40e-9):
    bench_rows = rows.BENCH_ROWS["readout"]
    _, total = rows.row_starts(bench_rows)
    time = np.linspace(0, total * 1e-9, 38001)
    start, _ = plots.step_window(bench_rows)
    since = np.clip(time - start, 0, None)
    vo = 0.55 + height * (1 - np.exp(-since / tau))
    with open(folder / "readout.txt", "w") as handle:
        handle.write("time v(xcolumn.vo)\n")
        for t, v in zip(time, vo):
            handle.write(f"{t:.12e} {v:.12e}\n")


@pytest.mark.parametrize("height", [0.6, -0.6])
def test_step_error_of_a_known_step(tmp_path, height):
    readout_run(tmp_path, height)
    assert records.step_error_at(tmp_path, 80e-9) == pytest.approx(-height * math.exp(-2),
                                                                   rel=0.01)
    assert abs(records.step_error_at(tmp_path, 600e-9)) < 1e-6


def test_step_error_outside_the_step_or_without_a_wave_fails(tmp_path):
    readout_run(tmp_path, 0.6)
    with pytest.raises(MeasureError, match="outside the step"):
        records.step_error_at(tmp_path, 5e-6)
    with pytest.raises(MeasureError, match="no such file"):
        records.step_error_at(tmp_path / "none", 80e-9)


# WHOLE RUN
def test_a_failed_bench_writes_every_record_with_its_failure(tmp_path, monkeypatch):
    def refused(bench, out):
        raise RecordError(f"`signoff sim {bench}` failed (exit 1)")
    monkeypatch.setattr(records, "signoff_sim", refused)
    docs = tmp_path / "docs"
    assert records.run(tmp_path / "runs", docs) == 1
    names = sorted(path.name for path in docs.iterdir())
    assert names == ["model_bandwidth.md", "model_bitline.md", "model_feedback.md",
                     "model_transfer.md"]
    for name in names:
        text = (docs / name).read_text()
        assert "## Failures" in text and "`signoff sim model` failed" in text, name
    assert "`signoff sim linearity` failed" in (docs / "model_transfer.md").read_text()


# CAPACITANCE PROBE
class EchoRunner:
    """A runner whose deck echoes fixed values into its log."""
    def __init__(self, folder, text):
        self.folder, self.text, self.decks = folder, text, []

    def run(self, name, block, params, control, supplies=True):
        self.decks.append((name, block, params, control))
        log = self.folder / f"{name}.log"
        log.write_text(self.text)
        return log


def test_probe_swing_reads_bl_and_vref(tmp_path):
    runner = EchoRunner(tmp_path, "bl_swing = 0.9847\nvref_swing = 0.01533\n")
    assert records.probe_swing(runner, 1.8) == (0.9847, 0.01533)
    (name, block, params, control), = runner.decks
    assert block == "ota.spice" and params["shr_level"] == 1.8 and params["rst_level"] == 0
    assert f"ac lin 1 {modelbench.PROBE_HZ:g} {modelbench.PROBE_HZ:g}" in control


def test_probe_swing_without_its_values_fails(tmp_path):
    with pytest.raises(MeasureError, match="vref_swing"):
        records.probe_swing(EchoRunner(tmp_path, "bl_swing = 0.9847\n"), 1.8)


def test_swing_note_gives_the_shortfall_of_the_bitline():
    case = records.Case(column(), {}, (), {}, (0.9847, 0.01533))
    note = records.swing_note(case)
    assert "swings 0.9847 V" in note and "moves 15.3 mV" in note and "1.5% low" in note
    assert "not measured" in records.swing_note(records.Case(column(), {}, (), {}))
