"""Records of the column model against the transistors at tt, too long for CI."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from lepca import measure, model, modelbench, noise, plots, post, rows
from lepca.measure import ELECTRON, MeasureError
from lepca.plots import PlotError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/lepca.toml"
CORNER = "tt"
WORKERS = 3                      # ngspice processes at once
AGREEMENT = 1e-3                 # nominal case against the model bench's own print
CHANGE_AGREEMENT = 0.02          # C_in or Cf moved by the block runs against the drawn MIM

# MIM CAPACITOR
# The kit's cap_mim_m3_1 at the nominal cap corner: 2 fF/um^2 on sides each 0.15 um
# longer than drawn.
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15

# SWEEPS AND POINTS
GBW_SWEEP_HZ = (3e3, 1e9, 25)
CC_FACTORS = (1, 2, 4)
CB_SWEEP_F = (0.2e-12, 2e-12, 10)
CB_POINTS_F = (0.3e-12, 1.5e-12)   # beside the bench's own bitline
CF_SWEEP_F = (10e-15, 40e-15, 13)
CF_MIM_POINTS_F = (10e-15, 34e-15)  # drawn MIM beside the core's own
TRANSFER_POINTS = 151
TABLE_STEP_E = 5000

PHASE_AMPLIFIERS = ("amplifier", "reset_amplifier", "signal_amplifier", "transfer_amplifier")


class RecordError(RuntimeError):
    """A run or a netlist change that a record needs did not work."""


# NETLIST CHANGES
@dataclass(frozen=True)
class MimLine:
    index: int
    name: str
    nodes: tuple
    w: float
    l: float


def subckt_span(lines, name):
    """Indices of the .subckt line and the .ends line of one subcircuit."""
    starts = [k for k, line in enumerate(lines)
              if line.split()[:2] == [".subckt", name] or line.split()[:2] == [".SUBCKT", name]]
    if len(starts) != 1:
        raise RecordError(f"{len(starts)} definitions of subcircuit {name}, not one")
    for k in range(starts[0] + 1, len(lines)):
        if lines[k].split()[:1] in ([".ends"], [".ENDS"]):
            return starts[0], k
    raise RecordError(f"subcircuit {name} has no .ends")


def mim_lines(lines, subckt):
    """Every MIM capacitor instance inside one subcircuit."""
    first, last = subckt_span(lines, subckt)
    found = []
    for k in range(first + 1, last):
        tokens = lines[k].split()
        if MIM not in tokens or lines[k].lstrip().startswith("*"):
            continue
        if lines[k + 1].lstrip().startswith("+"):
            raise RecordError(f"{tokens[0]} in {subckt} goes on over two lines")
        place = tokens.index(MIM)
        params = dict(token.split("=", 1) for token in tokens[place + 1:] if "=" in token)
        if place != 3 or "w" not in params or "l" not in params:
            raise RecordError(f"unreadable MIM line in {subckt}: {lines[k].strip()}")
        found.append(MimLine(k, tokens[0], tuple(tokens[1:3]), float(params["w"]),
                             float(params["l"])))
    return found


def resize(line, w, l):
    """The same instance line with new w and l."""
    text = line
    for key, value in (("w", w), ("l", l)):
        text, count = re.subn(rf"(\s){key}=\S+", rf"\g<1>{key}={value:.6g}", text)
        if count != 1:
            raise RecordError(f"{count} {key}= entries in '{line.strip()}'")
    return text


def schematic_size(path, instance):
    """w and l of one instance line of a schematic."""
    path = pathlib.Path(path)
    lines = [line for line in path.read_text().splitlines() if line.split()[:1] == [instance]]
    if len(lines) != 1:
        raise RecordError(f"{path}: {len(lines)} lines of {instance}, not one")
    params = dict(token.split("=", 1) for token in lines[0].split() if "=" in token)
    if "w" not in params or "l" not in params:
        raise RecordError(f"{path}: {instance} has no w and l")
    return float(params["w"]), float(params["l"])


def compensation_lines(lines, size):
    """The MIM lines of Cc in the extracted lepca_core, which are drawn as halves of the
    schematic's capacitor, on vo."""
    w, l = size
    found = [mim for mim in mim_lines(lines, "lepca_core")
             if "vo" in mim.nodes and any(math.isclose(side, w, rel_tol=1e-6)
                                          for side in (mim.w, mim.l))]
    area = sum(mim.w * mim.l for mim in found)
    if not found or not math.isclose(area, w * l, rel_tol=1e-3):
        raise RecordError(f"no MIM lines of Cc ({w:g} x {l:g} um on vo) in lepca_core: found "
                          f"{', '.join(f'{m.name} {m.w:g} x {m.l:g}' for m in found) or 'none'}")
    return found


def scale_compensation(text, factor, schematic=ROOT / "circuits" / "lepca_ota.spice"):
    """Netlist text with Cc of lepca_core repeated `factor` times in parallel."""
    if factor != int(factor) or factor < 1:
        raise RecordError(f"Cc can be scaled by a whole factor only, not {factor}")
    lines = text.splitlines()
    found = compensation_lines(lines, schematic_size(schematic, "Xcc"))
    for mim in sorted(found, key=lambda m: m.index, reverse=True):
        _, rest = lines[mim.index].split(None, 1)
        copies = [f"{mim.name}_copy{k} {rest}" for k in range(1, int(factor))]
        lines[mim.index + 1:mim.index + 1] = copies
    return "\n".join(lines) + "\n"


def feedback_line(lines, size):
    """The MIM line of Cf in lepca_core, between bl and vfb at the schematic's size."""
    found = [mim for mim in mim_lines(lines, "lepca_core") if set(mim.nodes) == {"bl", "vfb"}]
    if len(found) != 1:
        raise RecordError(f"{len(found)} MIM lines between bl and vfb in lepca_core, not one")
    if not (math.isclose(found[0].w, size[0], rel_tol=1e-6)
            and math.isclose(found[0].l, size[1], rel_tol=1e-6)):
        raise RecordError(f"Cf is {found[0].w:g} x {found[0].l:g} um in the netlist, "
                          f"{size[0]:g} x {size[1]:g} um in the schematic")
    return found[0]


def set_feedback(text, side, schematic=ROOT / "circuits" / "lepca_core.spice"):
    """Netlist text with the MIM of Cf drawn as a square of `side` um."""
    lines = text.splitlines()
    mim = feedback_line(lines, schematic_size(schematic, "Xcf"))
    lines[mim.index] = resize(lines[mim.index], side, side)
    return "\n".join(lines) + "\n"


def bitline_line(lines):
    found = mim_lines(lines, "bench_bitline")
    if len(found) != 1:
        raise RecordError(f"{len(found)} MIM lines in bench_bitline, not one")
    return found[0]


def set_bitline(text, side):
    """Deck or library text with the bitline MIM drawn as a square of `side` um."""
    lines = text.splitlines()
    mim = bitline_line(lines)
    lines[mim.index] = resize(lines[mim.index], side, side)
    return "\n".join(lines) + "\n"


def mim_capacitance(w, l):
    return MIM_F_PER_UM2 * (w + MIM_GROWTH_UM) * (l + MIM_GROWTH_UM)


def mim_side(capacitance):
    """Side of a square MIM of this capacitance, on a 0.01 um grid."""
    side = math.sqrt(capacitance / MIM_F_PER_UM2) - MIM_GROWTH_UM
    if not side > 1.0:
        raise RecordError(f"a MIM of {capacitance * 1e15:.3g} fF is too small to draw")
    return round(side, 2)


# RUNS
def header_conditions(path):
    """Supply and temperature that a run's model header sets."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    vdd = temperature = None
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens[:1] == [".temp"] and len(tokens) == 2:
            temperature = float(tokens[1])
        elif tokens[:1] == [".param"] and len(tokens) == 2 and tokens[1].startswith("vdd="):
            vdd = float(tokens[1].split("=", 1)[1])
    if vdd is None or temperature is None:
        raise RecordError(f"{path}: no .temp or no .param vdd line")
    return vdd, temperature


def figures_of(path):
    try:
        return plots.printed_figures(path)
    except PlotError as error:
        raise RecordError(str(error)) from None


def figure(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise RecordError(f"{path}: no figure {name}")
    return figures[name]


def sim_line(bench, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out), "-j", "1"]


def signoff_sim(bench, out):
    """One bench at tt; its run folder."""
    line = sim_line(bench, out)
    try:
        result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise RecordError("signoff is not installed") from None
    folder = out / "spec" / bench / CORNER
    if result.returncode != 0 or not folder.is_dir():
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise RecordError(f"`{' '.join(line)}` failed (exit {result.returncode}): "
                          + " / ".join(tail))
    return folder


@dataclass
class Case:
    column: model.Column
    figures: dict
    span: tuple
    estimate: dict
    swing: tuple = ()            # bl and vref at the capacitance probe


def probe_swing(runner, vdd):
    """AC swing of bl and of vref at the block runs' capacitance probe, for 1 V on vbl."""
    params = dict(modelbench.state(vdd, shr=1), vo_target=modelbench.VREF, bl_ac=1, fb_ac=0,
                  bl_step=0)
    control = f"""
alter vvotarget dc = {modelbench.VREF:.6f}
alter vfb dc = {modelbench.VREF:.6f}
op
ac lin 1 {modelbench.PROBE_HZ:g} {modelbench.PROBE_HZ:g}
let bl_swing = mag(v(bl))
echo "bl_swing = $&bl_swing"
let vref_swing = mag(v(vref))
echo "vref_swing = $&vref_swing"
"""
    log = runner.run("probe_swing", "ota.spice", params, control)
    return noise.read_value(log, "bl_swing"), noise.read_value(log, "vref_swing")


def transistor_case(folder, header, netlist_text, pixel_text=None):
    """Block runs and the noise estimate on one netlist, in a folder of its own."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    vdd, temperature = header_conditions(header)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    pixel = None
    if pixel_text is not None:
        pixel = folder / "bench_pixel.spice"
        pixel.write_text(pixel_text)
    runner = modelbench.Runner(folder / "blocks", str(header), str(netlist), vdd, pixel)
    column, figures, span = modelbench.block_runs(runner, temperature)
    swing = probe_swing(runner, vdd)
    estimate = noise.estimate(folder / "estimate", str(header), str(netlist), vdd, pixel=pixel)
    return Case(column, figures, span, estimate, swing)


def readout_case(folder, run, side):
    """The readout bench's flattened deck with another bitline, and its figures."""
    spiceinit = run.parents[2] / "spice" / ".spiceinit"
    for path in (run / "run.sp", run / "cells.spice", spiceinit):
        if not path.is_file():
            raise RecordError(f"{path}: no such file")
    vdd, _ = header_conditions(run / "run.sp")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    deck = folder / "run.sp"
    deck.write_text(set_bitline((run / "run.sp").read_text(), side))
    noise.run_ngspice(folder, deck)

    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{vdd:g}")
    result = subprocess.run([sys.executable, "-m", "lepca.post", "readout"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"lepca.post readout in {folder} failed: {result.stderr.strip()}")
    return readout_figures(folder)


def readout_figures(folder):
    """The printed figures of a readout run, and its folder for the waveform."""
    return figures_of(folder / "post.log"), folder


def step_error_at(folder, since):
    """Error of vo against its drifting final value, `since` s after the readout's step."""
    time_s, wave = measure.read_wrdata(folder / "readout.txt", ["v(xcolumn.vo)"])
    start, stop = plots.step_window(rows.BENCH_ROWS["readout"])
    after, error = plots.step_error(time_s, wave["v(xcolumn.vo)"], start, stop, post.DRIFT_FIT_S)
    if not 0 <= since <= after[-1]:
        raise MeasureError(f"{since * 1e9:g} ns lies outside the step's "
                           f"{after[-1] * 1e9:g} ns in {folder / 'readout.txt'}")
    return float(np.interp(since, after, error))


@dataclass
class Outcome:
    value: object = None
    error: str = ""


def attempt(function, *args):
    try:
        return Outcome(function(*args))
    except Exception as error:   # every failure goes into its record
        return Outcome(error=f"{type(error).__name__}: {error}")


# MODEL
def model_noise(column):
    return model.noise(column).read_noise_e, model.noise(column, cds=False).read_noise_e


def with_bandwidth(column, gbw):
    """The column with the unity-gain frequency of every phase's amplifier scaled by one factor,
    so that the reset-sample amplifier's is gbw."""
    factor = gbw / column.amplifier.unity_hz
    changes = {name: replace(amplifier, unity_hz=amplifier.unity_hz * factor)
               for name in PHASE_AMPLIFIERS if (amplifier := getattr(column, name)) is not None}
    return replace(column, **changes)


def with_bitline(column, cb, cb_nominal):
    return replace(column, c_input=column.c_input + cb - cb_nominal)


def settle_ns(column):
    return model.settling_time(column.phase_amplifier("transfer"), column.beta(transfer=True),
                               modelbench.STEP_V, modelbench.BAND_FRACTION) * 1e9


def reset_levels(column):
    """Charge of kT (C_in + Cf) and kT Cf, the slow and the fast amplifier's frozen charge."""
    return (math.sqrt(column.kt * (column.c_input + column.cf)) / ELECTRON,
            math.sqrt(column.kt * column.cf) / ELECTRON)


def bandwidth_sweep(column, gbws):
    """Read noise with and without CDS, and the frozen charge with its two shares, by GBW."""
    lines = []
    for gbw in gbws:
        changed = with_bandwidth(column, gbw)
        result, without = model.noise(changed), model.noise(changed, cds=False)
        lines.append((gbw, result.read_noise_e, without.read_noise_e, result.reset_e,
                      result.reset_switch_e, result.reset_amplifier_e))
    return lines


def transfer_table(column, span, charges_e):
    """vo, A_dc, 1/(beta A) and the deviation from the endpoint line along the charge."""
    span_vo, span_gain = (np.asarray(x, dtype=float) for x in span)
    charges = np.asarray(charges_e, dtype=float)
    vo = model.transfer_curve(column, charges * ELECTRON, modelbench.VREF, span_vo, span_gain)
    gain = np.interp(vo, span_vo, span_gain)
    error = 1.0 / (column.beta() * gain)
    _, _, deviation = measure.endpoint_deviation_pct(charges, vo)
    return vo, gain, error, deviation


def linearity_levels(folder):
    """Charges and CDS outputs of the linearity bench's rows, and its printed INL."""
    bench_rows = rows.BENCH_ROWS["linearity"]
    time_s, wave = measure.read_wrdata(folder / "linearity.txt", ["v(out)"])
    cds = post._reads(time_s, wave["v(out)"], bench_rows)[1:]
    charges = [row.charge_e for row in bench_rows[1:]]
    printed = figure(figures_of(folder / "post.log"), "inl_pct", folder / "post.log")
    inl = measure.endpoint_inl_pct(charges, cds)
    if not math.isclose(inl, printed, rel_tol=1e-4, abs_tol=1e-9):
        raise RecordError(f"{folder / 'post.log'}: inl_pct = {printed:g}, "
                          f"but the levels give {inl:g}")
    order = np.argsort(charges)
    return np.asarray(charges)[order], np.asarray(cds)[order], printed


# RECORD TEXT
def table(columns, lines):
    text = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    text += ["| " + " | ".join(cells) + " |" for cells in lines]
    return text


def made(context, what):
    return [f"Written by `make records` (lepca/records.py) at {context['corner']}. {what} The "
            f"runs are in {context['runs']}, emptied at the start of each `make records`."]


def failures(errors):
    if not errors:
        return []
    text = ["", "## Failures", "", "These runs failed, so their rows are missing above:", ""]
    return text + [f"- {name}: {error}" for name, error in errors]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text).rstrip() + "\n")


def relative(path):
    try:
        return str(pathlib.Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# BANDWIDTH RECORD
def bandwidth_record(path, context, nominal, cases, bench_check):
    errors = [(f"Cc x{factor}", outcome.error) for factor, outcome in cases.items()
              if outcome.error]
    text = ["# Read noise against the OTA's bandwidth", ""]
    text += made(context, "The model sweep is from lepca/model.py on the parameters of the "
                 "block runs (benches/model) on the extracted lepca_core, with lepca_cds and "
                 "lepca_buffer from their schematics. The transistor points are the same block "
                 "runs and the noise estimate (lepca.noise) on copies of that netlist with Cc "
                 "scaled.")
    if nominal.error:
        write(path, text + failures([("nominal block runs and estimate", nominal.error)] + errors))
        return False
    column = nominal.value.column
    design = column.amplifier.unity_hz
    slow, fast = reset_levels(column)
    text += ["",
             "Without CDS the charge frozen on bl when rst opens stays in the sample. A slow "
             "amplifier leaves the whole kT/C of bl, the charge of kT (C_in + Cf), where C_in is "
             "the bitline with the OTA's input and the reset switch. The block runs give "
             f"{column.c_input * 1e12:.3f} pF, the bitline's MIM "
             f"({context['cb'] * 1e12:.3f} pF) and {(column.c_input - context['cb']) * 1e15:.0f}"
             " fF more. A fast amplifier holds bl and leaves about kT Cf, plus its own noise. "
             "CDS takes the frozen charge out, so the read noise after CDS follows the sampled "
             "noise of the amplifier and the photodiode instead.", "",
             f"At {column.temperature_c:g} C the two levels are:", ""]
    text += table(plots.BANDWIDTH_LEVELS, [(f"{slow:.1f}", f"{fast:.1f}")])

    # model sweep
    low, high, count = GBW_SWEEP_HZ
    sweep = bandwidth_sweep(column, np.logspace(math.log10(low), math.log10(high), count))
    text += ["", "## Model", "",
             "The unity-gain frequency of every phase's amplifier (reset, reset sample, signal "
             "sample, transfer) is scaled by one factor and nothing else is changed: DC gain, "
             "second pole, slew rate, noise densities and the capacitances keep their block-run "
             f"values. GBW is the reset-sample amplifier's, {design * 1e-6:.1f} MHz at the "
             "design, and its second pole stays at "
             f"{column.amplifier.second_pole_hz * 1e-6:.0f} MHz for every GBW.", ""]
    text += table(plots.BANDWIDTH_SWEEP, [(f"{line[0] * 1e-6:.4g}", *(f"{value:.1f}" for value in
                                                                  line[1:])) for line in sweep])
    text += ["", shares_note(sweep[0], slow)]

    # transistor points
    points = []
    for factor, outcome in cases.items():
        if outcome.error:
            continue
        case = outcome.value
        gbw = case.column.amplifier.unity_hz
        own = model.noise(case.column).read_noise_e
        swept = model.noise(with_bandwidth(column, gbw)).read_noise_e
        estimate = case.estimate["read_noise_e"]
        points.append((f"{factor}", f"{gbw * 1e-6:.2f}", f"{own:.1f}", f"{swept:.1f}",
                       f"{estimate:.1f}", f"{(own - estimate) / estimate * 100:+.1f}"))
    w, l = schematic_size(ROOT / "circuits" / "lepca_ota.spice", "Xcc")
    text += ["", "## Transistors", "",
             f"Cc is drawn as two MIM halves of {w:g} x {l / 2:g} um between comp and vo "
             f"({mim_capacitance(w, l / 2) * 2e12:.2f} pF together). In a copy of the run's "
             "extracted netlist each half is repeated in parallel, so Cc is scaled by exactly "
             "the factor. The block runs and the noise estimate then run on the copy. GBW is the "
             "reset-sample amplifier's from those block runs. \"Model\" is the model on its own "
             "block runs, \"model sweep\" the nominal model above at the same GBW, and "
             "\"estimate\" is lepca.noise on the same netlist, all after CDS.", ""]
    text += table(plots.BANDWIDTH_POINTS, points)
    text += ["", bench_check]
    factors = ", ".join(f"x{factor}" for factor in CC_FACTORS[:-1]) + f" and x{CC_FACTORS[-1]}"
    text += ["", "## Not run", "",
             f"- The transistors were run with Cc {factors} only. The slow limit and every GBW "
             "above the design's are the model's alone.",
             "- The noise estimate gives the read noise after CDS. The columns without CDS and "
             "the frozen charge have no transistor figure.",
             "- Other corners, supplies and temperatures, and mismatch samples, were not run."]
    write(path, text + failures(errors))
    return not errors


def shares_note(slowest, level):
    """What the frozen charge of the slowest amplifier is made of."""
    gbw, _, _, _, switch, amplifier = slowest
    return (f"At {gbw * 1e-3:g} kHz the switch's share of the frozen charge is {switch:.0f} e-, "
            f"against {level:.0f} e- for kT (C_in + Cf), and the amplifier's share is "
            f"{amplifier:.0f} e-.")


# BITLINE RECORD
def bitline_record(path, context, nominal, cases, readouts, readout_nominal, cb_nominal, side):
    errors = [(f"Cb {cb * 1e12:.2f} pF, block runs and estimate", outcome.error)
              for cb, outcome in cases.items() if outcome.error]
    errors += [(f"Cb {cb * 1e12:.2f} pF, readout", outcome.error)
               for cb, outcome in readouts.items() if outcome.error]
    if readout_nominal.error:
        errors.append(("readout bench at the nominal bitline", readout_nominal.error))
    text = ["# Read noise and settling against the bitline", ""]
    text += made(context, "The model sweep is from lepca/model.py on the block runs "
                 "(benches/model) on the extracted lepca_core, with lepca_cds and lepca_buffer "
                 "from their schematics. The transistor points run the same block runs, the noise "
                 "estimate and the readout bench with the bitline MIM of bench_bitline resized.")
    if nominal.error:
        write(path, text + failures([("nominal block runs and estimate", nominal.error)] + errors))
        return False
    column = nominal.value.column
    text += ["",
             f"The bench's bitline is a MIM of {side:g} x {side:g} um, "
             f"{cb_nominal * 1e12:.3f} pF at 2 fF/um^2 on sides 0.15 um longer than drawn. In "
             "the model the bitline moves C_in by its own change. The settling time is the "
             "model's transfer step (0.6 V at vo to 0.1%) and the readout bench's settle_ns, "
             "the slower of the rising step and the fall after a bright row.", ""]

    low, high, count = CB_SWEEP_F
    lines = []
    for cb in np.logspace(math.log10(low), math.log10(high), count):
        changed = with_bitline(column, cb, cb_nominal)
        cds, without = model_noise(changed)
        lines.append((f"{cb * 1e12:.3f}", f"{changed.c_input * 1e12:.3f}",
                      f"{1 / changed.beta():.1f}", f"{cds:.1f}", f"{without:.1f}",
                      f"{settle_ns(changed):.0f}"))
    text += ["## Model", ""]
    text += table(["Cb (pF)", "C_in (pF)", "noise gain", "read noise, CDS (e-)",
                   "read noise, no CDS (e-)", "settling (ns)"], lines)

    noise_lines, settle_lines, moved = [], [], []
    points = {cb_nominal: nominal, **cases}
    for cb in sorted(points):
        outcome = points[cb]
        if outcome.error:
            continue
        case = outcome.value
        shift = (case.column.c_input - column.c_input) * 1e15
        drawn = (cb - cb_nominal) * 1e15
        if abs(shift - drawn) > CHANGE_AGREEMENT * max(abs(drawn), 1.0):
            moved.append((f"Cb {cb * 1e12:.2f} pF", f"the block runs moved C_in by {shift:.1f} fF,"
                          f" the drawn MIM by {drawn:.1f} fF"))
        own = model.noise(case.column).read_noise_e
        swept = model.noise(with_bitline(column, cb, cb_nominal)).read_noise_e
        estimate = case.estimate["read_noise_e"]
        noise_lines.append((f"{cb * 1e12:.3f}", f"{mim_side(cb):g}", f"{drawn:+.1f}",
                            f"{shift:+.1f}", f"{own:.1f}", f"{swept:.1f}", f"{estimate:.1f}",
                            f"{(own - estimate) / estimate * 100:+.1f}"))
        readout = readout_nominal if cb == cb_nominal else readouts[cb]
        if readout.error:
            continue
        figures, folder = readout.value
        predicted = settle_ns(case.column)
        left = attempt(step_error_at, folder, predicted * 1e-9)
        if left.error:
            errors.append((f"Cb {cb * 1e12:.2f} pF, readout waveform", left.error))
            continue
        settle_lines.append((f"{cb * 1e12:.3f}", f"{predicted:.0f}",
                             f"{settle_ns(with_bitline(column, cb, cb_nominal)):.0f}",
                             f"{figures['settle_ns']:.0f}", f"{figures['settle_rising_ns']:.0f}",
                             f"{figures['settle_falling_ns']:.0f}", f"{left.value * 1e3:+.2f}"))
    text += ["", "## Transistors", "",
             "A copy of benches/lib/bench_pixel.spice with the bitline MIM resized is included "
             "by the block runs and the noise estimate in place of the library's. C_in moved is "
             "the block runs' change against the nominal bitline, which must follow the drawn "
             f"MIM within {CHANGE_AGREEMENT * 100:g}%. \"Model\" is the model on its own block "
             "runs and \"model sweep\" the nominal model with C_in moved by the drawn change.",
             ""]
    text += table(["Cb (pF)", "MIM side (um)", "MIM moved (fF)", "C_in moved (fF)",
                   "model (e-)", "model sweep (e-)", "estimate (e-)",
                   "model against estimate (%)"], noise_lines)
    text += ["", swing_note(nominal.value)]
    text += ["",
             "The readout bench is the flattened deck of `signoff sim signoff/lepca.toml readout "
             "--corner tt` (spec/readout/tt/run.sp) with the line of bench_bitline resized, run "
             "by ngspice in a folder of its own with the run's .spiceinit, and "
             "`python3 -m lepca.post readout` on its waveforms. The nominal bitline is the "
             "signoff run itself. The last column is the bench's error on the rising step at "
             "the model's settling time, against the drifting final value as settle_rising_ns "
             f"takes it. The band is {post.SETTLE_BAND_V * 1e3:g} mV. The model has two poles "
             "and slewing, so a slower tail of the step is not in it.", ""]
    text += table(["Cb (pF)", "model (ns)", "model sweep (ns)", "settle_ns (ns)",
                   "rising (ns)", "falling (ns)", "bench error at the model's time (mV)"],
                  settle_lines)
    text += ["", "## Not run", "",
             "- Between the three transistor points the curve is the model's alone.",
             "- The readout bench was run at tt, 1.8 V and 27 C only (its variant at 85 C and "
             "1.62 V was run for the nominal bitline only, by signoff, and is not used here).",
             "- Other corners and mismatch samples were not run."]
    write(path, text + failures(errors + moved))
    return not (errors or moved)


def swing_note(case):
    """How far bl follows vbl at the capacitance probe of the block runs."""
    if not case.swing:
        return "The swing of bl at the capacitance probe was not measured."
    bl, vref = case.swing
    return (f"At the {modelbench.PROBE_HZ * 1e-3:g} kHz capacitance probe of the block runs, bl "
            f"swings {bl:.4f} V for the 1 V on vbl, because the servo holds bl to vref and vref "
            f"itself moves {vref * 1e3:.1f} mV (vo's swing reaches it through C_R and the 10 Ohm "
            "reference). The block runs take C_in at 1 V, so the bitline's part of C_in reads "
            f"{(1 - bl) * 100:.1f}% low, and C_in moves by that much less than the drawn MIM.")


# FEEDBACK RECORD
def feedback_record(path, context, nominal, cases):
    errors = [(f"Cf MIM {mim * 1e15:.0f} fF", outcome.error) for mim, outcome in cases.items()
              if outcome.error]
    text = ["# Read noise against the feedback capacitor", ""]
    text += made(context, "The model sweep is from lepca/model.py on the block runs "
                 "(benches/model) on the extracted lepca_core, with lepca_cds and lepca_buffer "
                 "from their schematics. The transistor points run the same block runs and the "
                 "noise estimate on copies of the extracted netlist with the Cf MIM resized.")
    if nominal.error:
        write(path, text + failures([("nominal block runs and estimate", nominal.error)] + errors))
        return False
    column = nominal.value.column
    w, l = schematic_size(ROOT / "circuits" / "lepca_core.spice", "Xcf")
    text += ["",
             f"Cf is a MIM of {w:g} x {l:g} um between bl and vfb "
             f"({mim_capacitance(w, l) * 1e15:.1f} fF) and the drawn core's stray between the two "
             f"nets, {column.cf * 1e15:.2f} fF in all in the block runs. In the model Cf alone "
             "changes, and C_in with the amplifier stay as measured. Charge is referred to the "
             "input, so a larger Cf lowers the conversion gain but not the charge of kT/C.", ""]

    low, high, count = CF_SWEEP_F
    lines = []
    for cf in np.linspace(low, high, count):
        changed = replace(column, cf=cf)
        cds, without = model_noise(changed)
        lines.append((f"{cf * 1e15:.1f}", f"{ELECTRON / cf * 1e6:.2f}", f"{1 / changed.beta():.1f}",
                      f"{cds:.1f}", f"{without:.1f}"))
    text += ["## Model", ""]
    text += table(["Cf (fF)", "conversion gain (uV/e-)", "noise gain", "read noise, CDS (e-)",
                   "read noise, no CDS (e-)"], lines)

    point_lines, moved = [], []
    drawn_nominal = mim_capacitance(w, l)
    points = {drawn_nominal: nominal, **cases}
    for mim in sorted(points):
        outcome = points[mim]
        if outcome.error:
            continue
        case = outcome.value
        side = w if mim == drawn_nominal else mim_side(mim)
        drawn = (mim_capacitance(side, side) - drawn_nominal) * 1e15
        shift = (case.column.cf - column.cf) * 1e15
        if abs(shift - drawn) > CHANGE_AGREEMENT * max(abs(drawn), 1.0):
            moved.append((f"Cf MIM {mim * 1e15:.0f} fF", f"the block runs moved Cf by "
                          f"{shift:.2f} fF, the drawn MIM by {drawn:.2f} fF"))
        own = model.noise(case.column).read_noise_e
        swept = model.noise(replace(column, cf=case.column.cf)).read_noise_e
        estimate = case.estimate["read_noise_e"]
        point_lines.append((f"{side:g}", f"{case.column.cf * 1e15:.2f}",
                            f"{case.estimate['cf_ff']:.2f}", f"{own:.1f}", f"{swept:.1f}",
                            f"{estimate:.1f}", f"{(own - estimate) / estimate * 100:+.1f}"))
    text += ["", "## Transistors", "",
             "The MIM line of Cf in a copy of the extracted netlist is resized. Cf is measured "
             "by the block runs (at vfb with the loop open) and by the noise estimate (at vo "
             "in the signal sample). \"Model\" is the model on its own block runs and \"model "
             "sweep\" the nominal model at the block runs' Cf.", ""]
    text += table(["MIM side (um)", "Cf, block runs (fF)", "Cf, estimate (fF)", "model (e-)",
                   "model sweep (e-)", "estimate (e-)", "model against estimate (%)"],
                  point_lines)
    text += ["", "## Not run", "",
             "- The swing at vo grows as Cf shrinks (75,000 e- on 12 fF is 1 V), so below about "
             "15 fF a full-scale row would take vo from 0.55 V past 1.35 V. Neither the model "
             "nor the noise estimate looks at the swing, and no readout or linearity bench was "
             "run with another Cf.",
             "- Other corners and mismatch samples were not run."]
    write(path, text + failures(errors + moved))
    return not (errors or moved)


# TRANSFER RECORD
def transfer_record(path, context, nominal, linearity):
    errors = [("linearity bench", linearity.error)] if linearity.error else []
    text = ["# Transfer curve and gain error", ""]
    text += made(context, "The model curve is lepca/model.py on the block runs (benches/model) on "
                 "the extracted lepca_core, with lepca_cds and lepca_buffer from their "
                 "schematics. The transistor curve is the linearity bench, `signoff sim "
                 "signoff/lepca.toml linearity --corner tt`, on the same netlists.")
    if nominal.error:
        write(path, text + failures([("nominal block runs", nominal.error)] + errors))
        return False
    case = nominal.value
    column = case.column
    span_vo, span_gain = case.span
    charges = np.linspace(0, rows.FULL_SCALE_E, TRANSFER_POINTS)
    vo, gain, error, deviation = transfer_table(column, case.span, charges)
    inl = measure.endpoint_inl_pct(charges, vo)
    text += ["",
             "The charge on Cf moves vo by Q/Cf/(1 + 1/(beta A)), where the DC gain A follows vo. "
             f"A_dc(vo) is measured by the block runs at {len(span_vo)} levels and taken "
             "linearly between them. So the model's transfer bends only as far as 1/(beta A) "
             f"changes along vo, with beta = {column.beta():.4f}.", "",
             "## A_dc from the block runs", ""]
    text += table(["vo (V)", "A_dc (dB)", "1/(beta A) (%)"],
                  [(f"{v:.3f}", f"{20 * math.log10(a):.2f}", f"{100 / (column.beta() * a):.4f}")
                   for v, a in zip(span_vo, span_gain)])
    step = int(round(TABLE_STEP_E / (charges[1] - charges[0])))
    text += ["", "## Model", "",
             f"The curve has {TRANSFER_POINTS} points from 0 to {rows.FULL_SCALE_E:,} e-, every "
             f"{charges[1] - charges[0]:g} e-, and is listed every {TABLE_STEP_E:,} e-. The "
             "deviation is from the line through the end points, in % of the span.", ""]
    text += table(["charge (e-)", "vo (V)", "A_dc (dB)", "1/(beta A) (%)", "deviation (%)"],
                  [(f"{charges[k]:,.0f}", f"{vo[k]:.4f}", f"{20 * math.log10(gain[k]):.2f}",
                    f"{error[k] * 100:.4f}", f"{deviation[k]:+.4f}")
                   for k in range(0, len(charges), step)])
    text += ["", f"Endpoint INL of the model: {inl:.4f}% over the {TRANSFER_POINTS} points. The "
             f"gain error 1/(beta A) spans {error.min() * 100:.4f} to {error.max() * 100:.4f}%."]

    if linearity.value is not None:
        levels, cds, printed = linearity.value
        model_levels = model.transfer_curve(column, levels * ELECTRON, modelbench.VREF,
                                            span_vo, span_gain)
        _, _, model_deviation = measure.endpoint_deviation_pct(levels, model_levels)
        _, _, bench_deviation = measure.endpoint_deviation_pct(levels, cds)
        model_inl = measure.endpoint_inl_pct(levels, model_levels)
        text += ["", "## Transistors", "",
                 f"The linearity bench reads {len(levels)} rows from 0 to full scale through CDS and the "
                 "follower. Its deviations are taken from the CDS outputs in linearity.txt, and "
                 f"their INL is the bench's printed inl_pct, {printed:.4f}%.", ""]
        text += table(["charge (e-)", "model deviation (%)", "bench deviation (%)"],
                      [(f"{q:,.0f}", f"{m:+.4f}", f"{b:+.4f}")
                       for q, m, b in zip(levels, model_deviation, bench_deviation)])
        text += ["", table_summary(model_inl, printed)]
    text += ["", "## Not run", "",
             "- Other corners, supplies and temperatures, and mismatch samples, were not run.",
             "- The model leaves out every time-dependent effect: settling, leakage and the "
             "memory of the previous row."]
    write(path, text + failures(errors))
    return not errors


def table_summary(model_inl, bench_inl):
    ratio = bench_inl / model_inl if model_inl > 0 else math.inf
    text = (f"At the bench's levels the model's INL is {model_inl:.4f}% and the bench's "
            f"{bench_inl:.4f}%")
    if 0.5 <= ratio <= 2:
        return text + ", within a factor of 2."
    return (text + f", {ratio:.0f} times as much. The model bends the transfer only through "
            "A_dc(vo). The transistor curve also carries the channel charge of the sampling "
            "gates, which follows the level they sample, and the follower, whose gain follows "
            "its gate level. Neither is in the model, so its INL is no estimate of the column's.")


# RUN
def library_bitline():
    """Text of the library's pixel file, and the side and capacitance of its bitline MIM."""
    text = (noise.LIB / "bench_pixel.spice").read_text()
    side = bitline_line(text.splitlines()).w
    return text, side, mim_capacitance(side, side)


def submit_case(pool, folder, header, change, *args):
    """A transistor case on a changed netlist, or the failure of the change."""
    changed = attempt(change, *args)
    if changed.error:
        return changed
    return pool.submit(attempt, transistor_case, folder, header, *changed.value)


def run(runs, docs):
    started = time.monotonic()
    runs = pathlib.Path(runs)
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir(parents=True)
    library = attempt(library_bitline)
    pixel, side, cb_nominal = library.value or (None, 0.0, 0.0)
    context = {"runs": relative(runs), "corner": CORNER, "cb": cb_nominal}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        model_run = pool.submit(attempt, signoff_sim, "model", runs / "model_tt")
        readout_run = pool.submit(attempt, signoff_sim, "readout", runs / "readout_tt")
        linearity_run = pool.submit(attempt, signoff_sim, "linearity", runs / "linearity_tt")

        # every case on the model bench's own header and extracted netlist
        base = model_run.result()
        jobs = {}
        if not base.error:
            header = base.value / "header.spice"
            conditions = attempt(header_conditions, header)
            if not conditions.error:
                context["corner"] = "{} ({:g} V, {:g} C)".format(CORNER, *conditions.value)
            cells = (base.value / "cells.spice").read_text()
            jobs["nominal"] = pool.submit(attempt, transistor_case, runs / "nominal", header,
                                          cells)
            for factor in CC_FACTORS[1:]:
                jobs[("cc", factor)] = submit_case(
                    pool, runs / f"cc_x{factor}", header,
                    lambda factor: (scale_compensation(cells, factor),), factor)
            for cb in CB_POINTS_F:
                jobs[("cb", cb)] = submit_case(
                    pool, runs / f"cb_{cb * 1e12:.2f}pf", header,
                    lambda cb: (cells, set_bitline(pixel, mim_side(cb))), cb)
            for mim in CF_MIM_POINTS_F:
                jobs[("cf", mim)] = submit_case(
                    pool, runs / f"cf_{mim * 1e15:.0f}ff", header,
                    lambda mim: (set_feedback(cells, mim_side(mim)),), mim)

        # the readout deck as signoff flattened it, with other bitlines
        readout = readout_run.result()
        readout_jobs = {}
        if not readout.error:
            for cb in CB_POINTS_F:
                readout_jobs[cb] = pool.submit(attempt, readout_case,
                                               runs / f"readout_{cb * 1e12:.2f}pf", readout.value,
                                               mim_side(cb))
        results = {key: job if isinstance(job, Outcome) else job.result()
                   for key, job in jobs.items()}
        readouts = {cb: job.result() for cb, job in readout_jobs.items()}
        linearity = linearity_run.result()

    failed = Outcome(error=f"not run, because the model bench failed: {base.error}")
    nominal = results.get("nominal", failed)
    bench_check = ""
    if not nominal.error:
        nominal, bench_check = check_against_bench(nominal, base.value / "command.log")
    if library.error:
        nominal = Outcome(error=f"the library's bitline cannot be read: {library.error}")
    if readout.error:
        readout_nominal = readout
        readouts = {cb: Outcome(error=f"not run: {readout.error}") for cb in CB_POINTS_F}
    else:
        readout_nominal = attempt(readout_figures, readout.value)
    if not linearity.error:
        linearity = attempt(linearity_levels, linearity.value)

    docs = pathlib.Path(docs)
    written = {
        "model_bandwidth.md": bandwidth_record(
            docs / "model_bandwidth.md", context, nominal,
            {factor: nominal if factor == 1 else results.get(("cc", factor), failed)
             for factor in CC_FACTORS}, bench_check),
        "model_bitline.md": bitline_record(
            docs / "model_bitline.md", context, nominal,
            {cb: results.get(("cb", cb), failed) for cb in CB_POINTS_F},
            readouts, readout_nominal, cb_nominal, side),
        "model_feedback.md": feedback_record(
            docs / "model_feedback.md", context, nominal,
            {mim: results.get(("cf", mim), failed) for mim in CF_MIM_POINTS_F}),
        "model_transfer.md": transfer_record(docs / "model_transfer.md", context, nominal,
                                             linearity),
    }
    for name, good in written.items():
        print(f"{docs / name}: {'written' if good else 'written with failures'}")
    print(f"records took {(time.monotonic() - started) / 60:.1f} min")
    return 0 if all(written.values()) else 1


def check_against_bench(nominal, log):
    """The nominal case must repeat the model bench's own figures, which ran the same decks."""
    figures = figures_of(log)
    case = nominal.value
    pairs = [("model_read_noise_e", model.noise(case.column).read_noise_e),
             ("estimate_read_noise_e", case.estimate["read_noise_e"])]
    for name, value in pairs:
        printed = figure(figures, name, log)
        if not math.isclose(value, printed, rel_tol=AGREEMENT):
            return (Outcome(error=f"the nominal case gives {name} = {value:.6g}, the model bench "
                                  f"printed {printed:.6g} ({relative(log)})"), "")
    return nominal, (f"The nominal point (Cc x1) repeats the model bench: its model and estimate "
                     f"read noise ({pairs[0][1]:.2f} and {pairs[1][1]:.2f} e-) are the ones that "
                     f"`{' '.join(sim_line('model', 'OUT'))}` printed in {relative(log)}, within "
                     f"{AGREEMENT * 100:g}%.")


def plot(record, out):
    path = pathlib.Path(out) / "noise_bandwidth.png"
    path.unlink(missing_ok=True)
    try:
        print(f"noise_bandwidth: {plots.noise_bandwidth(record, out)}")
    except (PlotError, MeasureError) as error:
        print(f"error: noise_bandwidth: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="model records against the transistors at tt")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="run the benches and write the records")
    runner.add_argument("--runs", type=pathlib.Path, default=ROOT / "build" / "records" / "make")
    runner.add_argument("--docs", type=pathlib.Path, default=ROOT / "doc" / "runs")
    drawer = commands.add_parser("plot", help="draw noise_bandwidth.png from its record")
    drawer.add_argument("--record", type=pathlib.Path, default=plots.BANDWIDTH_RECORD)
    drawer.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    if args.command == "plot":
        return plot(args.record, args.out)
    return run(args.runs, args.docs)


if __name__ == "__main__":
    sys.exit(main())
