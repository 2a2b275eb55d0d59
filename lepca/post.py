"""Figures of the column benches, from the waveforms their decks write."""

import argparse
import os
import pathlib
import sys

import numpy as np

from lepca import measure, rows
from lepca.measure import MeasureError

SETTLE_BAND_V = 0.6e-3
DRIFT_FIT_S = 500e-9


def _reads(time, out, bench_rows):
    """CDS output of every row: signal read minus reset read at the buffer."""
    values = []
    for reset, signal in rows.read_times(bench_rows):
        values.append(measure.value_at(time, out, signal * 1e-9)
                      - measure.value_at(time, out, reset * 1e-9))
    return values


def falls(bench_rows):
    """(row, reference) pairs: each row after a bright row, and the last row before it
    that follows a dark row, whose reset phase shows where the fall must end."""
    pairs = []
    for index in range(1, len(bench_rows)):
        if not bench_rows[index - 1].bright():
            continue
        references = [m for m in range(1, index) if not bench_rows[m - 1].bright()]
        if not references:
            raise MeasureError(f"row {index} follows a bright row, but no earlier row follows a dark one")
        pairs.append((index, references[-1]))
    if not pairs:
        raise MeasureError("no row follows a bright row, so the fall cannot be judged")
    return pairs


def readout(folder, vdd):
    bench_rows = rows.BENCH_ROWS["readout"]
    time, wave = measure.read_wrdata(folder / "readout.txt",
                                     ["v(out)", "v(xcolumn.vo)", "v(xcolumn.sfg)", "v(pd)", "i(vdd)"])
    vo = wave["v(xcolumn.vo)"]
    cds = _reads(time, wave["v(out)"], bench_rows)
    starts, _ = rows.row_starts(bench_rows)
    windows = [[t * 1e-9 for t in window] for window in rows.settle_windows(bench_rows)]
    steps = [index for index, row in enumerate(bench_rows) if row.preset and row.extended]
    if len(steps) != 1:
        raise MeasureError("the readout rows need exactly one extended preset row")
    step = steps[0]

    # rising step against the line fitted over the end of the long acc window
    rising, drift, height = measure.settle_on_drift(
        time, vo, windows[step][0], windows[step][1] - 1e-9, SETTLE_BAND_V, DRIFT_FIT_S)

    # each fall from a bright row, against the reset phase of a row after a dark row,
    # up to the reset sample
    reset_sample = rows.RESET_SAMPLE_NS * 1e-9
    falling, fall_error = 0.0, 0.0
    for index, reference in falls(bench_rows):
        settle, error = measure.settle_on_reference(
            time, vo, starts[index] * 1e-9, starts[reference] * 1e-9, reset_sample, SETTLE_BAND_V)
        if settle >= falling:
            falling = settle
        if abs(error) >= abs(fall_error):
            fall_error = error

    # kick of acc falling in the long rows, against the drifting value when shs opens
    kick = max(measure.settle_on_drift(time, vo, windows[row][1], windows[row][2] - 1e-9,
                                       SETTLE_BAND_V, DRIFT_FIT_S)[0]
               for row, r in enumerate(bench_rows) if r.extended)

    # Cf from the full-scale row, for the leakage that the drift implies
    full = 1
    if bench_rows[full].charge_e == 0:
        raise MeasureError("row 1 of the readout rows must carry charge")
    vo_reset = measure.value_at(time, vo, (starts[full] + rows.RESET_SAMPLE_NS) * 1e-9)
    vo_signal = measure.value_at(time, vo, windows[full][2])
    if vo_signal - vo_reset <= 0:
        raise MeasureError("vo does not rise in the full-scale row")
    cf = bench_rows[full].charge_e * rows.ELECTRON / (vo_signal - vo_reset)

    # power over the full-scale row of normal length
    first, last = starts[1] * 1e-9, starts[2] * 1e-9
    inside = (time >= first) & (time <= last)
    supply = -np.trapezoid(wave["i(vdd)"][inside], time[inside]) / (last - first)
    # The testbench sinks the bias current from the ibias pin to ground, and it comes from
    # vdd through the column, so i(vdd) carries it already.
    power = vdd * supply

    # full-scale photodiode between the end of light and acc rising, where leakage shows
    light_end = (starts[1] + rows.PHOTO_NS[1] + 2 * rows.EDGE_NS) * 1e-9
    pd_droop = (measure.value_at(time, wave["v(pd)"], windows[1][0] - 1e-9)
                - measure.value_at(time, wave["v(pd)"], light_end))

    # read-path levels of the full-scale row, for the voltage plan
    reset_read, signal_read = [t * 1e-9 for t in rows.read_times(bench_rows)[full]]
    levels = [(f"{node}_{read}_v", measure.value_at(time, wave[column], instant))
              for node, column in (("sfg", "v(xcolumn.sfg)"), ("out", "v(out)"))
              for read, instant in (("reset", reset_read), ("signal", signal_read))]

    return [
        ("cds_fs_v", cds[1]),
        ("cds_dark_v", cds[2]),
        ("settle_ns", max(rising, falling) * 1e9),
        ("settle_rising_ns", rising * 1e9),
        ("settle_step_v", height),
        ("settle_falling_ns", falling * 1e9),
        ("fall_error_mv", fall_error * 1e3),
        ("settle_acc_fall_ns", kick * 1e9),
        ("drift_mv_per_us", drift * 1e-3),
        ("leakage_pa", cf * drift * 1e12),
        ("cf_ff", cf * 1e15),
        ("pd_droop_mv", pd_droop * 1e3),
        ("power_mw", power * 1e3),
        ("supply_ua", supply * 1e6),
        ("vo_reset_sample_v", vo_reset),
        ("vo_signal_sample_v", vo_signal),
        *levels,
    ]


def dark_after(bench_rows, cds, charge_e):
    """CDS output of the first dark row that follows a row of the given charge."""
    for previous, row, value in zip(bench_rows, bench_rows[1:], cds[1:]):
        if previous.charge_e == charge_e and row.charge_e == 0:
            return value
    raise MeasureError(f"no dark row follows a row of {charge_e:g} e-")


def dark(folder, vdd):
    bench_rows = rows.BENCH_ROWS["dark"]
    time, wave = measure.read_wrdata(folder / "dark.txt", ["v(out)"])
    cds = _reads(time, wave["v(out)"], bench_rows)
    return [("offset_mv", dark_after(bench_rows, cds, 0) * 1e3),
            ("flush_cds_mv", cds[0] * 1e3)]


# gate, photodiode side, bitline side and body of the pixel's access switch
ACCESS_TERMINALS = ["v(acc)", "v(pd)", "v(bl)", "v(pwell)"]


def memory(folder, vdd):
    bench_rows = rows.BENCH_ROWS["memory"]
    time, wave = measure.read_wrdata(folder / "memory.txt", ["v(out)"] + ACCESS_TERMINALS)
    cds = _reads(time, wave["v(out)"], bench_rows)
    settled = dark_after(bench_rows, cds, 0)
    stress = measure.largest_spread([wave[name] for name in ACCESS_TERMINALS])
    return [("dark_mv", settled * 1e3),
            ("memory_mv", (dark_after(bench_rows, cds, rows.FULL_SCALE_E) - settled) * 1e3),
            ("recovery_mv", (dark_after(bench_rows, cds, rows.OVERRANGE_E) - settled) * 1e3),
            ("access_stress_v", stress),
            ("flush_cds_mv", cds[0] * 1e3)]


def linearity(folder, vdd):
    bench_rows = rows.BENCH_ROWS["linearity"]
    time, wave = measure.read_wrdata(folder / "linearity.txt", ["v(out)"])
    cds = _reads(time, wave["v(out)"], bench_rows)[1:]
    charge = [row.charge_e for row in bench_rows[1:]]
    if len(set(charge)) != len(charge):
        raise MeasureError("the linearity rows repeat a charge")
    if 0 not in charge or rows.FULL_SCALE_E not in charge:
        raise MeasureError("the linearity rows need a dark and a full-scale row")
    return [("inl_pct", measure.endpoint_inl_pct(charge, cds)),
            ("cds_zero_v", cds[charge.index(0)]),
            ("cds_full_v", cds[charge.index(rows.FULL_SCALE_E)])]


def matched_pair(bench_rows, first, second):
    """Indices of a row equal to `first` and a row equal to `second` that follow two equal
    rows, so that neither column's memory enters their difference. The flushing row 0 is
    never one of them, and exactly one such pair must exist."""
    pairs = [(i, j) for i in range(1, len(bench_rows)) for j in range(1, len(bench_rows))
             if i != j and bench_rows[i] == first and bench_rows[j] == second
             and bench_rows[i - 1] == bench_rows[j - 1]]
    if len(pairs) != 1:
        raise MeasureError(f"{len(pairs)} pairs of rows {first} and {second} follow equal rows, "
                           "not exactly one")
    return pairs[0]


def difference(bench_rows, cds, first, second):
    """CDS output of the row `first` minus that of the row `second`, a matched pair."""
    i, j = matched_pair(bench_rows, first, second)
    return cds[i] - cds[j]


# The rest of the row must show its light, or a missing photocurrent would pass as no crosstalk.
OTHERS_LIGHT_V = 0.3


def sample_shift(time, values, bench_rows, index):
    """Change of a waveform from the reset sample to the signal sample of one row."""
    start = rows.row_starts(bench_rows)[0][index]
    reset = (start + rows.RESET_SAMPLE_NS) * 1e-9
    signal = (start + bench_rows[index].intervals("shs")[0][1]) * 1e-9
    return measure.value_at(time, values, signal) - measure.value_at(time, values, reset)


def crosstalk(folder, vdd):
    bench_rows = rows.BENCH_ROWS["crosstalk"]
    time, wave = measure.read_wrdata(folder / "crosstalk.txt",
                                     ["v(out)", "v(out_others)", "v(vdd_row)", "v(vss_row)"])
    cds = _reads(time, wave["v(out)"], bench_rows)
    others = _reads(time, wave["v(out_others)"], bench_rows)
    full = rows.FULL_SCALE_E
    dark, bright = rows.Row(0), rows.Row(0, others_e=full)
    others_light = difference(bench_rows, others, bright, dark)
    if others_light < OTHERS_LIGHT_V:
        raise MeasureError(f"the rest of the row reads {others_light:.4g} V at full scale, "
                           f"below {OTHERS_LIGHT_V:g} V")

    # the row's supply lines between the samples of the full-scale row, against the dark row
    lit, unlit = matched_pair(bench_rows, bright, dark)
    lines = [(f"{line}_shift_mv",
              (sample_shift(time, wave[f"v({line})"], bench_rows, lit)
               - sample_shift(time, wave[f"v({line})"], bench_rows, unlit)) * 1e3)
             for line in ("vdd_row", "vss_row")]
    return [("crosstalk_mv", difference(bench_rows, cds, bright, dark) * 1e3),
            ("crosstalk_reverse_mv",
             difference(bench_rows, cds, rows.Row(full), rows.Row(full, others_e=full)) * 1e3),
            ("others_cds_fs_v", others_light),
            *lines]


# The step on the column's supply must be the one asked for, within this share.
STEP_TOLERANCE = 0.02


def step_rejection(folder, name, field, node, level, base):
    """CDS change per volt of the dark rows stepped up and down on `field`, each against
    the unstepped dark row after the same row. `node` must sit at `level` at the reset
    sample and at `level` plus the step at both reads."""
    bench_rows = rows.BENCH_ROWS[name]
    column = f"v({node})"
    time, wave = measure.read_wrdata(folder / f"{name}.txt", ["v(out)", column])
    cds = _reads(time, wave["v(out)"], bench_rows)
    starts, _ = rows.row_starts(bench_rows)
    reads = rows.read_times(bench_rows)
    reference = rows.Row(0)
    figures = {}
    for direction, sign in (("up", 1), ("down", -1)):
        stepped = [row for row in bench_rows if getattr(row, field) * sign > 0]
        if len(stepped) != 1:
            raise MeasureError(f"the {name} rows need exactly one step {direction}")
        step = getattr(stepped[0], field)
        i, j = matched_pair(bench_rows, stepped[0], reference)

        # the step absent at the reset sample and there at both reads
        checks = [(starts[i] + rows.RESET_SAMPLE_NS, 0.0)] + [(t, step) for t in reads[i]]
        for instant, expected in checks:
            seen = measure.value_at(time, wave[column], instant * 1e-9) - level
            if abs(seen - expected) > STEP_TOLERANCE * abs(step):
                raise MeasureError(f"{node} is {seen * 1e3:.4g} mV off {base} at {instant:g} ns, "
                                   f"not {expected * 1e3:g} mV")
        figures[direction] = (cds[i] - cds[j]) / step
    return figures["up"], figures["down"]


def supply(folder, vdd):
    up, down = step_rejection(folder, "supply", "supply_step_v", "vdd_column", vdd, "vdd")
    return [("supply_up_v_per_v", up),
            ("supply_down_v_per_v", down),
            ("supply_rejection_v_per_v", max(abs(up), abs(down)))]


def ground(folder, vdd):
    up, down = step_rejection(folder, "ground", "ground_step_v", "vss_column", 0.0,
                              "the array ground")
    return [("ground_up_v_per_v", up),
            ("ground_down_v_per_v", down),
            ("ground_rejection_v_per_v", max(abs(up), abs(down)))]


# BIAS PIN
# The pin's extra current must be the step asked for, within this share.
BIAS_STEP_TOLERANCE = 0.02
BIAS_STEP_COLUMN = "@ibias_step[current]"


def bias(folder, vdd):
    bench_rows = rows.BENCH_ROWS["bias"]
    time, wave = measure.read_wrdata(folder / "bias.txt", ["v(out)", BIAS_STEP_COLUMN])
    cds = _reads(time, wave["v(out)"], bench_rows)
    starts, _ = rows.row_starts(bench_rows)
    reads = rows.read_times(bench_rows)
    reference = rows.Row(0)
    figures = {}
    for name, sign in (("up", 1), ("down", -1)):
        stepped = [row for row in bench_rows if row.bias_step_a * sign > 0]
        if len(stepped) != 1:
            raise MeasureError(f"the bias rows need exactly one step {name}")
        step = stepped[0].bias_step_a
        i, j = matched_pair(bench_rows, stepped[0], reference)

        # the step absent at the reset sample and there at both reads
        checks = [(starts[i] + rows.RESET_SAMPLE_NS, 0.0)] + [(t, step) for t in reads[i]]
        for instant, expected in checks:
            seen = measure.value_at(time, wave[BIAS_STEP_COLUMN], instant * 1e-9)
            if abs(seen - expected) > BIAS_STEP_TOLERANCE * abs(step):
                raise MeasureError(f"the pin's extra current is {seen * 1e9:.4g} nA at {instant:g} ns, "
                                   f"not {expected * 1e9:g} nA")
        figures[name] = (cds[i] - cds[j]) * 1e3 / (step * 1e6)
    return [("bias_up_mv_per_ua", figures["up"]),
            ("bias_down_mv_per_ua", figures["down"]),
            ("bias_sensitivity_mv_per_ua", max(abs(figures["up"]), abs(figures["down"])))]


BENCHES = {"readout": readout, "dark": dark, "memory": memory, "linearity": linearity,
           "crosstalk": crosstalk, "supply": supply, "ground": ground,
           "bias": bias}


# BLOOMING
# The bright photodiode must sit past the level where an off access switch at the old
# -0.5 V gate level began to leak, and the dark one of the reference run must stay dark,
# or a missing photocurrent would pass as no blooming.
BRIGHT_PD_V = -0.7
DARK_PD_V = 0.4
# A column that a leak drives to its rail reads nearly equal samples, so the reset reads of
# the two runs must agree as well. 10 mV there is far beyond the 0.6 mV row limit.
RESET_SHIFT_V = 0.01


def blooming(folder, vdd):
    bench_rows = rows.BENCH_ROWS["blooming"]
    if len(bench_rows) < 2 or any(row.bright() for row in bench_rows):
        raise MeasureError("the blooming rows must be a flush and at least one judged row, all dark")
    reads = rows.read_times(bench_rows)[1:]
    runs = {}
    for run in ("bright", "reference"):
        time, wave = measure.read_wrdata(folder / f"blooming_{run}.txt", ["v(out)", "v(pd_bright)"])
        levels = [measure.value_at(time, wave["v(pd_bright)"], instant * 1e-9)
                  for pair in reads for instant in pair]
        resets = [measure.value_at(time, wave["v(out)"], reset * 1e-9) for reset, _ in reads]
        runs[run] = (_reads(time, wave["v(out)"], bench_rows)[1:], levels, resets)
    bright, clamp, bright_resets = runs["bright"]
    reference, parked, reference_resets = runs["reference"]
    reset_shift = max((first - second for first, second in zip(bright_resets, reference_resets)),
                      key=abs)
    if abs(reset_shift) > RESET_SHIFT_V:
        raise MeasureError(f"the reset read moves by {reset_shift * 1e3:.4g} mV with the bright pixel, "
                           f"more than {RESET_SHIFT_V * 1e3:g} mV: the column leaves its range")
    if max(clamp) > BRIGHT_PD_V:
        raise MeasureError(f"the bright photodiode is at {max(clamp):.4g} V in the bright run, "
                           f"not below {BRIGHT_PD_V:g} V")
    if min(parked) < DARK_PD_V:
        raise MeasureError(f"the bright photodiode falls to {min(parked):.4g} V in the reference run, "
                           f"below {DARK_PD_V:g} V")
    differences = [first - second for first, second in zip(bright, reference)]
    worst = max(differences, key=abs)
    return [("blooming_mv", worst * 1e3),
            *[(f"blooming_row{index}_mv", value * 1e3)
              for index, value in enumerate(differences, start=1)],
            ("reset_shift_mv", reset_shift * 1e3),
            ("bright_pd_v", max(clamp)),
            ("dark_reference_mv", reference[0] * 1e3)]


BENCHES["blooming"] = blooming

def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of one column bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=pathlib.Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if folder is None or vdd is None:
        print("error: give --folder and --vdd, or run under signoff", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](pathlib.Path(folder), float(vdd))
    except (MeasureError, ValueError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
