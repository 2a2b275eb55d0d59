"""Read noise of the column after CDS, estimated from .noise at each phase's bias point.

ngspice has no periodic noise analysis and its devices are silent in transient, so
every figure here is an estimate: the spectrum at each phase's operating point,
integrated over all frequencies and combined with the CDS weighting. The row noise,
from the sources that every column of a row shares, is estimated apart from it with
.ac at the two samples' bias points.
"""

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from lepca import measure, rows
from lepca.measure import MeasureError, ELECTRON

ROOT = pathlib.Path(__file__).resolve().parent.parent
SAMPLE_DELAY = (rows.SHS_FALL_NS - rows.RESET_SAMPLE_NS) * 1e-9
DC_RESISTANCE = 10e9             # DC path across Cf for the readout phases
POINTS_PER_DECADE = 20
SWEEP_START_HZ = 1.0
SWEEP_TOPS_HZ = (1e12, 1e13, 1e14, 1e15, 1e16, 1e17, 1e18)
SERVO_BAND_V = 5e-3              # .op vo against the transient's at the same instant
SERVO_STEPS = 4
TIMEOUT_S = 1200

# The held charge is set by the voltage across each hold capacitor, so the samples are
# taken across it and the bottom-plate switch's own kT/C is left out.
HOLD_RESET = "xcds.top_r,xcds.bottom_r"
HOLD_SIGNAL = "xcds.top_s,xcds.bottom_s"

# ROW SOURCES
# Each is white over the band, taken against vss and placed at its whole-row source, so
# the column sees it through its share of the row's resistance and decoupling.
ROW_SOURCES = {"vref": ("vref_src", 20e-9), "vbot": ("vbot_src", 20e-9), "vdd": ("vdd", 100e-9)}
GROUND_SOURCE = "vgnd"           # the column's vss against the array's ground, in column.spice
GROUND_DENSITY_V = 20e-9
# The bias pin's sink, iibias in bench_supplies.spice, in A/rtHz. The row's shared bias
# line carries it once for every column, and each column's own pin again, so the same two
# transfers give a row term and a read-noise term.
BIAS_SOURCE = "iibias"
BIAS_DENSITY_A = 1e-12
ROW_BAND_HZ = (1e3, 1e8)
ROW_POINTS = 10001               # linear, 10 kHz apart, 154 points per period of the CDS ripple
SUPPLY_HZ = {"10khz": 1e4, "1mhz": 1e6}
# AC inputs that the sample decks carry for their capacitance probes
PROBE_SOURCES = {"reset_sample": "ipd", "signal_sample": "ibl"}
QUIET_V = 1e-15

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# DECKS
# The circuits are plain decks under benches/noise: column.spice holds the column and the
# noise reference, and one deck a phase holds its levels and its own circuit lines. Each
# run writes a wrapper deck that includes them by absolute paths (ngspice looks for a
# relative include in its working folder first), sets the values computed here as .param
# lines and adds the control block.
DECKS = ROOT / "benches" / "noise"
LIB = ROOT / "benches" / "lib"


def deck_path(name):
    """Path of one deck under benches/noise, which must exist."""
    path = DECKS / f"{name}.spice"
    if not path.is_file():
        raise MeasureError(f"no deck {name}: {path} is missing")
    return path


def includes(phase, pixel=None):
    """The files one phase's run includes after the netlist, in order.

    A bench with another bitline gives its own copy of bench_pixel.spice as pixel.
    """
    files = [pixel or LIB / "bench_pixel.spice", LIB / "bench_supplies.spice", deck_path("column")]
    if phase == "check":
        files.append(LIB / "rows_noise_check.spice")
    return files + [deck_path(phase)]


def wrapper(name, header, netlist, files, params, control):
    """Text of a run's deck: title, header, netlist, other includes, .param lines, control."""
    lines = [f"LEPCA noise estimate: {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in files]
    if params:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    return "\n".join(lines) + "\n" + control + "\n.end\n"


def write_deck(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


# An undefined .param is fatal in ngspice; its own line names the parameter.
FAILURE_MARKS = ("undefined parameter", "aborted", "fatal")


def run_ngspice(folder, deck):
    log = folder / (deck.stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name}: ngspice timed out") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    failed = [line.strip() for line in output.splitlines()
              if line.strip().lower().startswith("error")
              or any(mark in line.lower() for mark in FAILURE_MARKS)]
    if result.returncode != 0 or failed:
        cause = f" ({failed[0]})" if failed else ""
        raise MeasureError(f"{deck.name}: ngspice failed{cause}, see {log.name}")
    return log


def read_value(path, name):
    """One `name = value` line that a deck echoed into its log."""
    for line in path.read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError:
                break
    raise MeasureError(f"{path.name}: no value for {name}")


def read_spectrum(path):
    frequency, columns = measure.read_wrdata(path, ["onoise_spectrum"])
    return frequency, columns["onoise_spectrum"] ** 2


def noise_block(node, tag, top, reference="vnoise_ref"):
    return (f"noise v({node}) {reference} dec {POINTS_PER_DECADE} {SWEEP_START_HZ:g} {top:g}\n"
            f"echo \"{tag}_total = $&onoise_total\"\n"
            "setplot previous\n"
            f"wrdata {tag}.txt onoise_spectrum\n")


def capacitance_probe(name, node, frequency):
    """AC lines giving the capacitance that a unit AC current sees at a node.

    The imaginary part of the admittance is taken, so a resistive path beside the
    capacitance (the DC path across Cf) does not count.
    """
    return (f"ac lin 1 {frequency:g} {frequency:g}\n"
            f"let {name} = abs(imag(1/v({node})))/(2*pi*{frequency:g})\n"
            f"echo \"{name} = $&{name}\"\n")


def servo(source, target, resistance, start):
    """Control lines that set the DC value of `source` until the .op vo sits at `target`.

    The slope is taken from a 10 mV step first, so neither the leakage nor the sign
    of the source matters. Newton steps follow, a fixed number of them.
    """
    return "\n".join([
        f"set servo_i = {start:.6e}",
        f"alter {source} dc = $servo_i",
        "op",
        'set servo_v = "$&v(vo)"',
        f"let servo_x = $servo_i + {0.01 / resistance:.6e}",
        'set servo_next = "$&servo_x"',
        f"alter {source} dc = $servo_next",
        "op",
        "let servo_x = (v(vo) - $servo_v)/($servo_next - $servo_i)",
        'set servo_slope = "$&servo_x"',
        f"repeat {SERVO_STEPS}",
        f"let servo_x = $servo_next - (v(vo) - {target:.6f})/$servo_slope",
        'set servo_next = "$&servo_x"',
        f"alter {source} dc = $servo_next",
        "op",
        "end",
        'echo "servo_current = $servo_next"',
    ])


def read_transfer(path):
    frequency, columns = measure.read_wrdata(path, ["transfer_re", "transfer_im"])
    return frequency, columns["transfer_re"] + 1j * columns["transfer_im"]


def transfer_sources(row=True):
    """Names and sources of the .ac runs at the samples: the bias pin alone, or with the row's."""
    sources = {}
    if row:
        sources = {name: source for name, (source, _) in ROW_SOURCES.items()}
        sources["ground"] = GROUND_SOURCE
    sources["bias"] = BIAS_SOURCE
    return sources


def row_control(phase, hold, sources=None):
    """AC lines for the sources' transfers to one sample, and vo's supply transfer with vdd.

    The sources are those of transfer_sources() unless given. The deck's probe input is
    turned off first, and a run with every source off must give nothing at the sample, so
    no other AC value can reach it.
    """
    if phase not in PROBE_SOURCES:
        raise MeasureError(f"no row run for the phase {phase}")
    if sources is None:
        sources = transfer_sources()
    top, bottom = hold.split(",")
    sample = f"v({top}) - v({bottom})"
    lines = [f"alter {PROBE_SOURCES[phase]} ac = 0",
             f"ac dec 1 {ROW_BAND_HZ[0]:g} {ROW_BAND_HZ[1]:g}",
             f"let quiet = vecmax(mag({sample}))",
             'echo "quiet = $&quiet"',
             "destroy"]
    for name, source in sources.items():
        lines += [f"alter {source} ac = 1",
                  f"ac lin {ROW_POINTS} {ROW_BAND_HZ[0]:g} {ROW_BAND_HZ[1]:g}",
                  f"let transfer_re = real({sample})",
                  f"let transfer_im = imag({sample})",
                  f"wrdata {phase}_{name}.txt transfer_re transfer_im",
                  "destroy"]
        if name == "vdd":
            lines += [f"ac dec 1 {min(SUPPLY_HZ.values()):g} {max(SUPPLY_HZ.values()):g}",
                      "let transfer_re = real(v(vo))",
                      "let transfer_im = imag(v(vo))",
                      f"wrdata {phase}_supply.txt transfer_re transfer_im",
                      "destroy"]
        lines.append(f"alter {source} ac = 0")
    return "\n".join(lines) + "\n"


def check_bias(name, vo_op, vo_tran):
    if not abs(vo_op - vo_tran) <= SERVO_BAND_V:
        raise MeasureError(f"{name}: .op vo {vo_op:.4f} V against {vo_tran:.4f} V in the transient, "
                           f"more than {SERVO_BAND_V * 1e3:g} mV apart")


def settled_sweep(label, run):
    """Call run(top) with rising sweep tops until every spectrum it returns has settled.

    run returns the frequency scale, a list of densities on it and anything else the
    caller needs, and all three come back from the first sweep that settles.
    """
    for top in SWEEP_TOPS_HZ:
        frequency, densities, extra = run(top)
        shares = [measure.top_decade_share(frequency, density) for density in densities]
        if max(shares) <= measure.CONVERGED_SHARE:
            return frequency, densities, extra
    raise MeasureError(f"{label}: the top decade up to {top:g} Hz still carries "
                       f"{max(shares) * 100:.3g}% of the integral")


CHECK_CONTROL = """.control
set wr_singlescale
set wr_vecnames
run
wrdata check.txt v(out) v(vo)
.endc"""

CONTROL = """
.control
set wr_singlescale
set wr_vecnames
{head}
echo "vo_op = $&v(vo)"
{body}
quit
.endc
"""


def estimate(folder, header, netlist, vdd, dc_resistance=DC_RESISTANCE, pixel=None, row=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    figures = {}

    # TRANSIENT REFERENCE
    # a dark row, then a half-scale row: vo at both sample instants and the gain to out
    check_rows = rows.BENCH_ROWS["noise_check"]
    tran = write_deck(folder, "check", wrapper("check", header, netlist, includes("check", pixel),
                                               {}, CHECK_CONTROL))
    run_ngspice(folder, tran)
    time, wave = measure.read_wrdata(folder / "check.txt", ["v(out)", "v(vo)"])
    start = rows.row_starts(check_rows)[0][1]
    vo_reset = measure.value_at(time, wave["v(vo)"], (start + rows.RESET_SAMPLE_NS) * 1e-9)
    vo_signal = measure.value_at(time, wave["v(vo)"], (start + rows.SHS_FALL_NS) * 1e-9)
    reset_read, signal_read = rows.read_times(check_rows)[1]
    out_step = (measure.value_at(time, wave["v(out)"], signal_read * 1e-9)
                - measure.value_at(time, wave["v(out)"], reset_read * 1e-9))
    if vo_signal - vo_reset < 0.05:
        raise MeasureError(f"vo moved only {vo_signal - vo_reset:.3f} V in the half-scale row")
    chain_gain = out_step / (vo_signal - vo_reset)
    figures.update(vo_tran_reset_v=vo_reset, vo_tran_signal_v=vo_signal, chain_gain=chain_gain)

    vo_transfer = measure.value_at(time, wave["v(vo)"], (start + rows.PHASES["acc"][0][1]) * 1e-9)
    figures["vo_tran_transfer_v"] = vo_transfer

    # Leakage into bl flows through the DC path too, so the DC current into bl is
    # servoed until each deck's .op vo sits at the transient's vo of its phase.
    dc_start = (vo_signal - vo_reset) / dc_resistance

    def dc_path(start):
        return {"rdc": f"{dc_resistance:g}", "ibl_start": f"{start:g}"}

    def phase_run(phase, name, params, head, body):
        control = CONTROL.format(head=head, body=body)
        deck = write_deck(folder, name, wrapper(name, header, netlist, includes(phase, pixel),
                                                params, control))
        return run_ngspice(folder, deck)

    def deck_run(phase, params, head, probes, node, tag, top):
        (folder / f"{tag}.txt").unlink(missing_ok=True)
        log = phase_run(phase, phase, params, head, probes + noise_block(node, tag, top))
        return log, read_spectrum(folder / f"{tag}.txt")

    # RESET SAMPLE AND SIGNAL SAMPLE
    # rst has opened and C_R tracks vo, with the photodiode capacitance taken here too;
    # then acc has fallen and C_S tracks vo at the half-scale level
    def samples(top):
        reset_log, (f_reset, s_reset) = deck_run(
            "reset_sample", dc_path(0.0),
            servo("ibl", vo_reset, dc_resistance, 0.0), capacitance_probe("cpd", "pd", 1e6),
            HOLD_RESET, "hold_reset", top)
        signal_log, (f_signal, s_signal) = deck_run(
            "signal_sample", dc_path(dc_start),
            servo("ibl", vo_signal, dc_resistance, dc_start), capacitance_probe("cf", "vo", 1e4),
            HOLD_SIGNAL, "hold_signal", top)
        if not np.array_equal(f_reset, f_signal):
            raise MeasureError("the two sample spectra have different frequency points")
        combined = measure.cds_density(f_reset, s_reset, s_signal, SAMPLE_DELAY)
        return f_reset, [s_reset, s_signal, combined], (reset_log, signal_log)

    frequency, (s_reset, s_signal, s_cds), (reset_log, signal_log) = settled_sweep("samples", samples)
    figures["vo_op_reset_v"] = read_value(reset_log, "vo_op")
    figures["vo_op_signal_v"] = read_value(signal_log, "vo_op")
    figures["servo_reset_pa"] = read_value(reset_log, "servo_current") * 1e12
    figures["servo_signal_pa"] = read_value(signal_log, "servo_current") * 1e12
    check_bias("reset sample", figures["vo_op_reset_v"], vo_reset)
    check_bias("signal sample", figures["vo_op_signal_v"], vo_signal)
    cpd = read_value(reset_log, "cpd")
    cf = read_value(signal_log, "cf")

    # CHARGE LEFT ON THE PHOTODIODE
    # acc still on at the end of transfer, the bias point at which the charge freezes
    def photodiode_run(top):
        log, (f_pd, s_pd) = deck_run(
            "transfer", dc_path(dc_start),
            servo("ibl", vo_transfer, dc_resistance, dc_start), "", "pd", "photodiode", top)
        return f_pd, [s_pd], log

    f_pd, (s_pd,), log = settled_sweep("photodiode", photodiode_run)
    figures["vo_op_transfer_v"] = read_value(log, "vo_op")
    figures["servo_transfer_pa"] = read_value(log, "servo_current") * 1e12
    check_bias("transfer", figures["vo_op_transfer_v"], vo_transfer)

    # READ
    # C_R drives sfg through selr after the bottom-plate shift; sfg needs a DC path
    def read_run(top):
        _, (f_buffer, s_buffer) = deck_run("read", {}, "op", "", "out", "buffer", top)
        return f_buffer, [s_buffer], None

    f_buffer, (s_buffer,), _ = settled_sweep("read", read_run)

    # FROZEN AT RESET RELEASE
    def frozen_run(top):
        _, (f_frozen, s_frozen) = deck_run("reset", {}, "op", "", "vo", "frozen", top)
        return f_frozen, [s_frozen], None

    f_frozen, (s_frozen,), _ = settled_sweep("reset release", frozen_run)

    # TERMS
    # The bias pin's transfers run with the row sources, or alone for a run without them.
    gain = ELECTRON / cf
    bias_points = {"reset_sample": (vo_reset, reset_log), "signal_sample": (vo_signal, signal_log)}
    if row:
        figures.update(row_noise(folder, phase_run, dc_resistance, gain, bias_points))
    else:
        figures.update(bias_noise(folder, phase_run, dc_resistance, gain, bias_points))
    ota = measure.electrons(measure.converged_integral(frequency, s_cds), gain)
    # The charge frozen on the photodiode when acc opens has its opposite on the bitline
    # side, which is in this row's signal sample, while the photodiode's own share is
    # read with the next frame. A row so carries two independent draws of it.
    photodiode = math.sqrt(2 * measure.converged_integral(f_pd, s_pd)) * cpd / ELECTRON
    buffer = measure.electrons(2 * measure.converged_integral(f_buffer, s_buffer),
                               gain * abs(chain_gain))
    frozen = measure.electrons(measure.converged_integral(f_frozen, s_frozen), gain)
    figures.update(
        read_noise_e=measure.root_sum_square([ota, photodiode, buffer, figures["noise_bias_e"]]),
        noise_ota_cds_e=ota,
        noise_reset_sample_e=measure.electrons(measure.converged_integral(frequency, s_reset), gain),
        noise_signal_sample_e=measure.electrons(measure.converged_integral(frequency, s_signal),
                                                gain),
        noise_photodiode_e=photodiode,
        noise_buffer_e=buffer,
        noise_frozen_e=frozen,
        cf_ff=cf * 1e15,
        cpd_ff=cpd * 1e15,
        uv_per_e=gain * 1e6,
        sweep_top_samples_hz=frequency[-1],
        sweep_top_photodiode_hz=f_pd[-1],
        sweep_top_read_hz=f_buffer[-1],
        sweep_top_reset_release_hz=f_frozen[-1],
    )
    return figures


def sample_transfers(folder, phase_run, dc_resistance, samples, sources, run):
    """Transfers of each source to both samples, from .ac at the servoed bias points.

    samples maps each sample deck to its transient vo and the log of its noise run, whose
    servoed current sets the same bias point here. run names the decks. With vdd among the
    sources, vo's supply transfer comes back too, as "supply".
    """
    transfers = {}
    names = [*sources, *(["supply"] if "vdd" in sources else [])]
    for phase, hold, tag in (("reset_sample", HOLD_RESET, "reset"),
                             ("signal_sample", HOLD_SIGNAL, "signal")):
        vo_tran, noise_log = samples[phase]
        current = read_value(noise_log, "servo_current")
        for name in names:
            (folder / f"{phase}_{name}.txt").unlink(missing_ok=True)
        log = phase_run(phase, f"{phase}_{run}", {"rdc": f"{dc_resistance:g}",
                                                  "ibl_start": f"{current:.9g}"},
                        "op", row_control(phase, hold, sources))
        check_bias(f"{tag} sample, {run} run", read_value(log, "vo_op"), vo_tran)
        if not read_value(log, "quiet") <= QUIET_V:
            raise MeasureError(f"{phase}: an AC input other than the row sources and the bias pin "
                               "reaches the sample")
        transfers[phase] = {name: read_transfer(folder / f"{phase}_{name}.txt") for name in names}
    return transfers


def cds_electrons(transfers, name, density, gain):
    """Input-referred CDS noise of one source white at density (unit^2/Hz) over the row band."""
    f_reset, first = transfers["reset_sample"][name]
    f_signal, second = transfers["signal_sample"][name]
    if not np.array_equal(f_reset, f_signal):
        raise MeasureError(f"{name}: the two sample sweeps have different frequency points")
    return measure.electrons(measure.shared_cds_variance(
        f_reset, first, second, SAMPLE_DELAY, density, ROW_BAND_HZ), gain)


def row_noise(folder, phase_run, dc_resistance, gain, samples):
    """Row noise at the input, the datasheet's ground and supply figures, and the column's
    own bias-pin noise from the same transfers."""
    transfers = sample_transfers(folder, phase_run, dc_resistance, samples, transfer_sources(),
                                 "row")
    figures = {}
    for tag, phase in (("reset", "reset_sample"), ("signal", "signal_sample")):
        f_supply, supply = transfers[phase]["supply"]
        for label, at in SUPPLY_HZ.items():
            figures[f"vo_per_vdd_{tag}_{label}_db"] = measure.transfer_db(f_supply, supply, at)

    densities = {name: volts ** 2 for name, (_, volts) in ROW_SOURCES.items()}
    densities["ground"] = GROUND_DENSITY_V ** 2
    densities["bias"] = BIAS_DENSITY_A ** 2
    parts = {f"row_noise_{name}_e": cds_electrons(transfers, name, density, gain)
             for name, density in densities.items()}
    figures["row_noise_e"] = measure.root_sum_square(parts.values())
    figures.update(parts)
    figures["ground_e_per_nv"] = cds_electrons(transfers, "ground", 1e-18, gain)
    figures["noise_bias_e"] = parts["row_noise_bias_e"]
    return figures


def bias_noise(folder, phase_run, dc_resistance, gain, samples):
    """The column's own bias-pin noise, from the pin's transfers alone."""
    transfers = sample_transfers(folder, phase_run, dc_resistance, samples,
                                 transfer_sources(row=False), "bias")
    return {"noise_bias_e": cds_electrons(transfers, "bias", BIAS_DENSITY_A ** 2, gain)}


ORDER = ["read_noise_e", "noise_ota_cds_e", "noise_photodiode_e", "noise_buffer_e",
         "noise_bias_e", "noise_frozen_e", "noise_reset_sample_e", "noise_signal_sample_e", "cf_ff", "cpd_ff",
         "uv_per_e", "chain_gain", "vo_op_reset_v", "vo_tran_reset_v", "vo_op_signal_v",
         "vo_tran_signal_v", "vo_op_transfer_v", "vo_tran_transfer_v", "servo_reset_pa",
         "servo_signal_pa", "servo_transfer_pa", "sweep_top_samples_hz", "sweep_top_photodiode_hz",
         "sweep_top_read_hz", "sweep_top_reset_release_hz"]
ROW_ORDER = ["row_noise_e", "row_noise_vref_e", "row_noise_vbot_e", "row_noise_vdd_e",
             "row_noise_ground_e", "row_noise_bias_e", "ground_e_per_nv", "vo_per_vdd_reset_10khz_db", "vo_per_vdd_reset_1mhz_db",
             "vo_per_vdd_signal_10khz_db", "vo_per_vdd_signal_1mhz_db"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="estimate the column's read noise after CDS")
    parser.add_argument("--dc-resistance", type=float, default=DC_RESISTANCE,
                        help="noiseless DC path across Cf in the readout phases, Ohm")
    args = parser.parse_args(argv)
    env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "VDD")}
    missing = [f"SIGNOFF_{name}" for name, value in env.items() if not value]
    if missing:
        print(f"error: {', '.join(missing)} not set; run under signoff", file=sys.stderr)
        return 2
    if args.dc_resistance < 1e10:
        print("error: the DC path must be at least 10 GOhm", file=sys.stderr)
        return 2
    try:
        figures = estimate(pathlib.Path(env["DIR"]), env["HEADER"], env["NETLIST"],
                           float(env["VDD"]), args.dc_resistance)
    except MeasureError as error:
        print(f"error: noise: {error}", file=sys.stderr)
        return 1
    print("* estimates from .noise at each phase's bias point, CDS weighting applied")
    print("* row noise and ground sensitivity: estimates from .ac at the two samples' bias points, "
          "with each source's two transfers combined; common to a row, so not in read_noise_e")
    for name in ORDER + ROW_ORDER:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
