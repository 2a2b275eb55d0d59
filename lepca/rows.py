"""Row timing of the LEPCA column and the PWL sources that benches include."""

from dataclasses import dataclass
import argparse
import pathlib
import sys

ELECTRON = 1.602176634e-19
FULL_SCALE_E = 75000
EDGE_NS = 1.0
ROW_NS = 3000.0

# PHASE TABLE
# Times in ns from the start of a row, high intervals of each phase.  shr rises 10 ns
# before the row starts and stays high past the end of rst, because the OTA in
# unity-gain reset is stable only with C_R on vo (the stability bench prints the margin
# without it, which is short at slow devices and low MIM capacitance).  The signal
# sample is taken 250 ns after acc falls, so the access switch's channel charge has
# left Cf and its threshold mismatch stays out of the difference; acc falls 350 ns after
# it rises, once the charge has moved and the step has nearly settled, which leaves the
# kick of its falling edge 250 ns at the hot, low-supply corners.  pre holds sfg at vss
# from the start of the row until just before the reset read, because the follower
# takes longer than a short pulse to settle from the previous row's signal level and
# its gate charge would carry that level into the reset read.
PHASES = {
    "rst": [(0, 400)],
    "shr": [(-10, 700)],
    "acc": [(750, 1100)],
    "shs": [(750, 1350)],
    "rd": [(1400, 2950)],
    "pre": [(0, 1500), (2150, 2200)],
    "selr": [(1550, 2100)],
    "sels": [(2250, 2850)],
}
READ_RESET_NS = 2090.0
READ_SIGNAL_NS = 2840.0
RESET_SAMPLE_NS = PHASES["shr"][0][1]
ACC_RISE_NS = PHASES["acc"][0][0]
SHS_FALL_NS = PHASES["shs"][0][1]
PHOTO_NS = (100.0, 700.0)
ACC_HIGH = "{v_acc_high}"          # set with the testbench pixel

# OFF LEVEL OF ACC
# The gates of the rows not being read share one rail. It is at -1.2 V, 0.2 V below where
# the pixel's anti-blooming clamp holds a bright photodiode, so an off access switch stays
# off through the samples. Closing the reset switch lifts bl towards the previous row's vo
# for about 20 ns (to 0.95 V after a full-scale row and 1.07 V after a clamped one at tt),
# which at -1.2 V would put more than 1.98 V across the off switches. The rail therefore
# sits at the p-well level from 20 ns before each row starts until 200 ns into its reset.
ACC_LOW = -1.2
ACC_RESET_LOW = -0.5
ACC_RESET_NS = (-20.0, 200.0)

# An extended row holds acc 1 us longer and shs 2 us longer, so both the main step
# and the kick of acc falling end on a settled value.
ACC_EXTENSION_NS = 1000.0
SHS_EXTENSION_NS = 2000.0

# A preset row has no light. During reset a bench reset transistor takes the photodiode
# 0.85 V below vref instead, and its channel charge about 0.1 V further, so the charge
# scales with the photodiode's MIM capacitance and the step at vo stays near 0.65 V at
# every capacitance corner.
PRESET_NS = (100.0, 350.0)
PRESET_V = -0.30

# A supply step starts 20 ns after the reset sample and goes back 50 ns after the signal
# read's select falls, with 10 ns ramps.
SUPPLY_STEP_NS = (RESET_SAMPLE_NS + 20.0, PHASES["sels"][0][1] + 50.0)
SUPPLY_RAMP_NS = 10.0


@dataclass(frozen=True)
class Row:
    charge_e: float = 0.0
    extended: bool = False
    preset: bool = False
    others_e: float = 0.0          # the rest of the row, in two-column benches
    supply_step_v: float = 0.0     # on the column's vdd between the samples
    ground_step_v: float = 0.0     # on the column's vss against the array ground, between the samples
    bias_step_a: float = 0.0       # on the bias pin's sink current between the samples

    def bright(self):
        return self.preset or self.charge_e != 0

    def length_ns(self):
        return ROW_NS + (SHS_EXTENSION_NS if self.extended else 0.0)

    def shift(self, t_ns):
        """Time of a row event after the signal sample, moved when the row is extended."""
        if self.extended and t_ns > SHS_FALL_NS - 1.0:
            return t_ns + SHS_EXTENSION_NS
        return t_ns

    def intervals(self, phase):
        out = []
        for start, stop in PHASES[phase]:
            if self.extended and phase == "acc":
                out.append((start, stop + ACC_EXTENSION_NS))
            elif self.extended and phase == "shs":
                out.append((start, stop + SHS_EXTENSION_NS))
            else:
                out.append((self.shift(start), self.shift(stop)))
        return out


def row_starts(rows):
    starts, t = [], 0.0
    for row in rows:
        starts.append(t)
        t += row.length_ns()
    return starts, t


def read_times(rows):
    """(reset read, signal read) instants in ns for every row."""
    starts, _ = row_starts(rows)
    return [(s + r.shift(READ_RESET_NS), s + r.shift(READ_SIGNAL_NS))
            for s, r in zip(starts, rows)]


def settle_windows(rows):
    """(acc rise, acc fall, shs fall) in ns for every row."""
    starts, _ = row_starts(rows)
    return [(s + ACC_RISE_NS, s + r.intervals("acc")[0][1], s + r.intervals("shs")[0][1])
            for s, r in zip(starts, rows)]


def _pwl(points):
    return " ".join(f"{t:g}n {v}" for t, v in points)


def phase_points(rows, phase, high="{vdd}", low="0"):
    """PWL corner points of one phase over all rows, 1 ns edges."""
    starts, total = row_starts(rows)
    points = []
    for start, row in zip(starts, rows):
        for rise, fall in row.intervals(phase):
            a, b = start + rise, start + fall
            if a <= 0.0:
                points += [(0.0, high)]
            else:
                points += [(a, low), (a + EDGE_NS, high)]
            points += [(b, high), (b + EDGE_NS, low)]
    if not points or points[0][0] > 0.0:
        points.insert(0, (0.0, low))
    points.append((total, points[-1][1]))
    return points


def acc_points(rows, read=True):
    """PWL of an access gate: high while its row transfers, else on the off rail.

    read=False gives a pixel of another row, which stays on the rail throughout.
    """
    starts, total = row_starts(rows)
    levels = []
    for start, row in zip(starts, rows):
        levels.append((start + ACC_RESET_NS[0], start + ACC_RESET_NS[1], str(ACC_RESET_LOW)))
        if read:
            levels += [(start + a, start + b, ACC_HIGH) for a, b in row.intervals("acc")]
    levels.sort()
    low = str(ACC_LOW)
    points = []
    for a, b, level in levels:
        if points and a <= points[-1][0]:
            raise ValueError(f"acc levels overlap at {a:g} ns")
        if a <= 0.0:
            points.append((0.0, level))
        else:
            points += [(a, low), (a + EDGE_NS, level)]
        points += [(b, level), (b + EDGE_NS, low)]
    if points[0][0] > 0.0:
        points.insert(0, (0.0, low))
    points.append((total, points[-1][1]))
    return points


def photo_points(rows, charges=None):
    """Photocurrent PWL: each row's charge spread evenly over the light window.

    The charges are those of the judged column unless given, one for each row.
    """
    starts, total = row_starts(rows)
    if charges is None:
        charges = [row.charge_e for row in rows]
    if len(charges) != len(rows):
        raise ValueError(f"{len(charges)} charges for {len(rows)} rows")
    points = [(0.0, "0")]
    width_s = (PHOTO_NS[1] - PHOTO_NS[0]) * 1e-9
    for start, charge in zip(starts, charges):
        if charge == 0:
            continue
        current = charge * ELECTRON / width_s
        a, b = start + PHOTO_NS[0], start + PHOTO_NS[1]
        points += [(a, "0"), (a + EDGE_NS, f"{current:.6e}"),
                   (b, f"{current:.6e}"), (b + EDGE_NS, "0")]
    points.append((total, "0"))
    return points


def preset_points(rows, high="{vdd}", low="0"):
    """PWL of the preset transistor's gate: high inside PRESET_NS of every preset row."""
    starts, total = row_starts(rows)
    points = [(0.0, low)]
    for start, row in zip(starts, rows):
        if row.preset:
            a, b = start + PRESET_NS[0], start + PRESET_NS[1]
            points += [(a, low), (a + EDGE_NS, high), (b, high), (b + EDGE_NS, low)]
    points.append((total, low))
    return points


def supply_points(rows, field="supply_step_v"):
    """PWL of a step source between the samples in every row that has one: in series with the
    column's vdd, with its vss for field="ground_step_v", or beside the bias pin's sink for
    field="bias_step_a"."""
    starts, total = row_starts(rows)
    points = [(0.0, "0")]
    for start, row in zip(starts, rows):
        if getattr(row, field) == 0:
            continue
        step = f"{getattr(row, field):g}"
        up, back = (start + row.shift(t) for t in SUPPLY_STEP_NS)
        points += [(up, "0"), (up + SUPPLY_RAMP_NS, step),
                   (back, step), (back + SUPPLY_RAMP_NS, "0")]
    points.append((total, "0"))
    return points


def deck_sources(rows, name, parked=False):
    """SPICE text: phase sources through 1 kOhm, the photocurrent sources and any supply step.

    parked adds the gate acc_parked of a pixel in another row.
    """
    _, total = row_starts(rows)
    lines = [f"* Generated by lepca/rows.py for the {name} bench; edit the row list there.",
             f".param t_stop={total:g}n"]
    for phase in PHASES:
        if phase == "acc":
            points = acc_points(rows)
        else:
            points = phase_points(rows, phase)
        lines.append(f"v{phase}_src {phase}_src 0 pwl({_pwl(points)})")
        lines.append(f"r{phase}_src {phase}_src {phase} 1k")
    if parked:
        lines.append(f"vacc_parked_src acc_parked_src 0 pwl({_pwl(acc_points(rows, read=False))})")
        lines.append("racc_parked_src acc_parked_src acc_parked 1k")
    lines.append(f"iphoto pd vss pwl({_pwl(photo_points(rows))})")
    if any(row.others_e for row in rows):
        others = photo_points(rows, [row.others_e for row in rows])
        lines.append(f"iphoto_others pd_others vss pwl({_pwl(others)})")
    if any(row.supply_step_v for row in rows):
        lines.append(f"vsupply_step vdd_column vdd pwl({_pwl(supply_points(rows))})")
    if any(row.ground_step_v for row in rows):
        steps = supply_points(rows, "ground_step_v")
        lines.append(f"vground_step vss_column vss pwl({_pwl(steps)})")
    if any(row.bias_step_a for row in rows):
        lines.append(f"ibias_step ibias 0 pwl({_pwl(supply_points(rows, 'bias_step_a'))})")
    if any(row.preset for row in rows):
        lines.append(f"vpreset_src preset_src 0 pwl({_pwl(preset_points(rows, high=ACC_HIGH, low=str(ACC_LOW)))})")
        lines.append("rpreset_src preset_src preset 1k")
        lines.append(f".param v_preset={PRESET_V:g}")
    for index, (reset, signal) in enumerate(read_times(rows)):
        lines.append(f".param t_read_reset{index}={reset:g}n t_read_signal{index}={signal:g}n")
    starts, _ = row_starts(rows)
    for index, (start, row) in enumerate(zip(starts, rows)):
        lines.append(f".param t_row{index}={start:g}n t_row_end{index}={start + row.length_ns():g}n")
    return "\n".join(lines) + "\n"


# BENCH ROWS
FULL = FULL_SCALE_E
# An over-range row is as bright as the blooming bench's pixel, so its photodiode sits at
# the clamp when acc rises.
OVERRANGE_E = 100 * FULL_SCALE_E
SUPPLY_STEP_V = 0.01
GROUND_STEP_V = 0.01
# Every level follows one far from it, so a memory of the previous row bends the
# transfer instead of shifting it along the endpoint line. Quarters are enough: the
# deviation from the endpoint line is a smooth bow that peaks between a quarter and a half
# of full scale.
LINEARITY_QUARTERS = [0, 4, 1, 3, 2]
BENCH_ROWS = {
    "readout": [Row(0), Row(FULL), Row(0), Row(0, True, True), Row(0, True)],
    # two rows: a flush and the dark row read for the offset, short for its 30 samples
    "dark": [Row(0), Row(0)],
    # a dark row after a dark, a full-scale and an over-range row
    "memory": [Row(0), Row(0), Row(FULL), Row(0), Row(OVERRANGE_E), Row(0)],
    "linearity": [Row(0)] + [Row(FULL * k / 4) for k in LINEARITY_QUARTERS],
    "noise_check": [Row(0), Row(FULL / 2)],
    # The judged column dark with the rest dark and with the rest full scale, then full scale
    # with the rest dark and with the rest full scale. Each compared pair follows two equal
    # rows, so neither column's memory of the row before enters a difference.
    "crosstalk": [Row(0), Row(0), Row(0, others_e=FULL), Row(FULL),
                  Row(0, others_e=FULL), Row(FULL, others_e=FULL)],
    # dark rows: a reference, a step up and a step down, each after an unstepped dark row
    "supply": [Row(0), Row(0), Row(0, supply_step_v=SUPPLY_STEP_V), Row(0),
               Row(0, supply_step_v=-SUPPLY_STEP_V)],
    # dark rows read while a second pixel on the bitline is held at its clamp, the flush
    # and two judged rows
    "blooming": [Row(0), Row(0), Row(0)],
    # the same with the column's vss stepped against the array ground
    "ground": [Row(0), Row(0), Row(0, ground_step_v=GROUND_STEP_V), Row(0),
               Row(0, ground_step_v=-GROUND_STEP_V)],
}
# benches with a pixel of another row on the judged bitline
PARKED_BENCHES = {"blooming"}

# BIAS PIN ROWS
# 1% of the 10 uA pin current; the figure is printed per uA
BIAS_STEP_A = 0.1e-6
# dark rows: a reference, a step up and a step down, each after an unstepped dark row
BENCH_ROWS["bias"] = [Row(0), Row(0), Row(0, bias_step_a=BIAS_STEP_A), Row(0),
                      Row(0, bias_step_a=-BIAS_STEP_A)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the row sources of the benches")
    parser.add_argument("outdir", type=pathlib.Path)
    parser.add_argument("--check", action="store_true", help="fail if a written file differs")
    args = parser.parse_args(argv)
    stale = []
    for name, rows in BENCH_ROWS.items():
        path = args.outdir / f"rows_{name}.spice"
        text = deck_sources(rows, name, parked=name in PARKED_BENCHES)
        if args.check:
            if not path.is_file() or path.read_text() != text:
                stale.append(str(path))
        else:
            path.write_text(text)
    if stale:
        print("stale generated files: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
