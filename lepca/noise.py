"""Read noise of the column after CDS, estimated from .noise at each phase's bias point.

ngspice has no periodic noise analysis and its devices are silent in transient, so
every figure here is an estimate: the spectrum at each phase's operating point,
integrated over all frequencies and combined with the CDS weighting.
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
SWEEP = "dec 20 1 10g"
TIMEOUT_S = 1200

# Nodes inside lepca_cds that hold the two samples.
HOLD_RESET = "xcds.top_r"
HOLD_SIGNAL = "xcds.top_s"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

BLOCKS = """
.include {root}/benches/lib/bench_pixel.spice
.include {root}/benches/lib/bench_supplies.spice
xpixel pd bl acc pwell vss bench_pixel
xbitline bl vss bench_bitline
xcore vdd vss bl vref vo vo rst ibias vbp vbpc lepca_core
xcds vdd vss vo vref shr shs rd pre selr sels sfg lepca_cds
xbuffer vdd vss sfg out vbp lepca_buffer
* ngspice wants an AC value on the noise input source, so a separate one is used
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0
"""

# PHASE LEVELS
# Each phase's bias point as static levels (1 = VDD, 0 = 0 V; acc low is -0.5 V).
STATES = {
    "reset": dict(rst=1, shr=1, shs=0, rd=0, pre=1, selr=0, sels=0, acc=0),
    "reset_sample": dict(rst=0, shr=1, shs=0, rd=0, pre=1, selr=0, sels=0, acc=0),
    "signal_sample": dict(rst=0, shr=0, shs=1, rd=0, pre=1, selr=0, sels=0, acc=0),
    "transfer": dict(rst=0, shr=0, shs=1, rd=0, pre=1, selr=0, sels=0, acc=1),
    "read": dict(rst=1, shr=0, shs=0, rd=1, pre=0, selr=1, sels=0, acc=0),
}


def levels(state):
    lines = []
    for phase, high in STATES[state].items():
        low = rows.ACC_LOW if phase == "acc" else 0
        lines.append(f"v{phase} {phase} 0 {'{vdd}' if high else low}")
    return "\n".join(lines)


def write_deck(folder, name, body, header, netlist):
    text = (f"LEPCA noise estimate: {name}\n.include {header}\n.include {netlist}\n"
            + BLOCKS.format(root=ROOT) + body + "\n.end\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def run_ngspice(folder, deck):
    log = folder / (deck.stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name}: ngspice timed out") from None
    log.write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).lower().splitlines()
              if line.strip().startswith("error") or "aborted" in line or "fatal" in line]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{deck.name}: ngspice failed, see {log.name}")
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


def noise_block(node, tag, reference="vnoise_ref"):
    return (f"noise v({node}) {reference} {SWEEP}\n"
            f"setplot noise1\n"
            f"wrdata {tag}.txt onoise_spectrum\n"
            f"setplot noise2\n"
            f"echo \"{tag}_total = $&onoise_total\"\n")


def capacitance_probe(name, node, frequency):
    """AC lines giving the capacitance that a unit AC current sees at a node.

    The imaginary part of the admittance is taken, so a resistive path beside the
    capacitance (the DC path across Cf) does not count.
    """
    return (f"ac lin 1 {frequency:g} {frequency:g}\n"
            f"let {name} = abs(imag(1/v({node})))/(2*pi*{frequency:g})\n"
            f"echo \"{name} = $&{name}\"\n"
            "setplot op1\n")


CONTROL = """
.control
set wr_singlescale
set wr_vecnames
op
echo "vo_op = $&v(vo)"
{body}
quit
.endc
"""


def estimate(folder, header, netlist, vdd, dc_resistance=DC_RESISTANCE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    figures = {}

    # TRANSIENT REFERENCE
    # a dark row, then a half-scale row: vo at both sample instants and the gain to out
    check_rows = rows.BENCH_ROWS["noise_check"]
    tran = write_deck(folder, "check", f"""
.include {ROOT}/benches/lib/rows_noise_check.spice
.tran 0.2n {{t_stop}}
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vo)
run
wrdata check.txt v(out) v(vo)
.endc""", header, netlist)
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

    # the DC current puts vo as far above the reset level as the transient has it
    dc_current = (vo_signal - vo_reset) / dc_resistance
    dc_path = f"rdc bl vo {dc_resistance:g} noisy=0\n"

    def sample(name, state, source, probe, node):
        deck = write_deck(folder, name, levels(state) + "\n" + dc_path + source + "\n"
                          + CONTROL.format(body=probe + noise_block(node, "hold_" + name)),
                          header, netlist)
        log = run_ngspice(folder, deck)
        return log, read_value(log, "vo_op"), read_spectrum(folder / f"hold_{name}.txt")

    # RESET SAMPLE
    # rst has opened and C_R tracks vo; the photodiode capacitance is taken here too
    log, figures["vo_op_reset_v"], (f_reset, s_reset) = sample(
        "reset", "reset_sample", "ipd pd vss dc 0 ac 1", capacitance_probe("cpd", "pd", 1e6),
        HOLD_RESET)
    cpd = read_value(log, "cpd")

    # SIGNAL SAMPLE
    # acc has fallen and C_S tracks vo, held at the half-scale level by a DC current
    log, figures["vo_op_signal_v"], (f_signal, s_signal) = sample(
        "signal", "signal_sample", f"ibl bl vss dc {dc_current:g} ac 1",
        capacitance_probe("cf", "vo", 1e4), HOLD_SIGNAL)
    cf = read_value(log, "cf")

    # CHARGE LEFT ON THE PHOTODIODE
    # acc still on at the end of transfer, the bias point at which the charge freezes
    deck = write_deck(folder, "photodiode", levels("transfer") + "\n" + dc_path
                      + f"ibl bl vss dc {dc_current:g}\n"
                      + CONTROL.format(body=noise_block("pd", "photodiode")), header, netlist)
    run_ngspice(folder, deck)
    f_pd, s_pd = read_spectrum(folder / "photodiode.txt")

    # READ
    # C_R drives sfg through selr after the bottom-plate shift; sfg needs a DC path
    deck = write_deck(folder, "read", levels("read") + "\n"
                      + "rsfg sfg sfg_dc 10g noisy=0\nvsfg sfg_dc 0 0.3\n"
                      + CONTROL.format(body=noise_block("out", "buffer")), header, netlist)
    run_ngspice(folder, deck)
    f_buffer, s_buffer = read_spectrum(folder / "buffer.txt")

    # FROZEN AT RESET RELEASE
    deck = write_deck(folder, "reset", levels("reset") + "\n"
                      + CONTROL.format(body=noise_block("vo", "frozen")), header, netlist)
    run_ngspice(folder, deck)
    f_frozen, s_frozen = read_spectrum(folder / "frozen.txt")

    # TERMS
    if not (np.array_equal(f_reset, f_signal)):
        raise MeasureError("the two sample spectra have different frequency points")
    gain = ELECTRON / cf
    ota = measure.electrons(measure.cds_variance(f_reset, s_reset, s_signal, SAMPLE_DELAY), gain)
    # The charge frozen on the photodiode when acc opens has its opposite on the bitline
    # side, which is in this row's signal sample, while the photodiode's own share is
    # read with the next frame. A row so carries two independent draws of it.
    photodiode = math.sqrt(2 * measure.integrate(f_pd, s_pd)) * cpd / ELECTRON
    buffer = measure.electrons(2 * measure.integrate(f_buffer, s_buffer), gain * abs(chain_gain))
    frozen = measure.electrons(measure.integrate(f_frozen, s_frozen), gain)
    figures.update(
        read_noise_e=measure.root_sum_square([ota, photodiode, buffer]),
        noise_ota_cds_e=ota,
        noise_reset_sample_e=measure.electrons(measure.integrate(f_reset, s_reset), gain),
        noise_signal_sample_e=measure.electrons(measure.integrate(f_signal, s_signal), gain),
        noise_photodiode_e=photodiode,
        noise_buffer_e=buffer,
        noise_frozen_e=frozen,
        cf_ff=cf * 1e15,
        cpd_ff=cpd * 1e15,
        uv_per_e=gain * 1e6,
    )
    return figures


ORDER = ["read_noise_e", "noise_ota_cds_e", "noise_photodiode_e", "noise_buffer_e",
         "noise_frozen_e", "noise_reset_sample_e", "noise_signal_sample_e", "cf_ff", "cpd_ff",
         "uv_per_e", "chain_gain", "vo_op_reset_v", "vo_tran_reset_v", "vo_op_signal_v",
         "vo_tran_signal_v"]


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
    for name in ORDER:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
