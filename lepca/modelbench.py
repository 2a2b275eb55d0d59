"""Model of the column with its parameters from block runs, against the noise estimate.

Every block deck in benches/model is simulated at the corner that signoff sets, the
model is evaluated on the figures they give, and the transistor estimate of
lepca.noise runs beside it in its own folder.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from lepca import measure, model, noise, rows
from lepca.measure import BOLTZMANN, ELECTRON, MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

VREF = 0.55                      # the bench reference, as in bench_supplies
CHECK_CHARGE_E = rows.BENCH_ROWS["noise_check"][1].charge_e
SPAN_V = (0.50, 1.30)            # vo levels for A_dc(vo)
SPAN_STEP_V = 0.1
STEP_V = 0.6                     # settling step at vo
BAND_FRACTION = 1e-3
SLEW_STEP_V = -0.2               # bl step that slews vo upward in open loop
SLEW_EDGES_V = (0.1, 0.4)        # rise above the start over which the slew rate is taken
HELD_READ_V = 0.3                # C_R's top plate in the read, as in the noise estimate
FLICKER_FIT_HZ = (10.0, 1e4)
PROBE_HZ = 1e5                   # capacitance probes
RESISTANCE_PROBE_HZ = 1e8        # switch resistance probes, well above each RC corner
MISMATCH_HZ = 1e6                # where the currents into the two inputs are compared


# MEASUREMENTS
def crossing(frequency, magnitude, level):
    """First frequency at which a falling magnitude reaches level, log-interpolated."""
    f = np.asarray(frequency, dtype=float)
    m = np.asarray(magnitude, dtype=float)
    below = np.nonzero(m <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the magnitude does not fall through {level:.4g} inside the sweep")
    k = below[0]
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(m[k - 1]), math.log(m[k])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def fit_flicker(frequency, density, white, band=FLICKER_FIT_HZ):
    """K and alpha of K / f^alpha fitted to the density above white inside band."""
    f = np.asarray(frequency, dtype=float)
    excess = np.asarray(density, dtype=float) - white
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    if np.any(excess[inside] <= 0):
        raise MeasureError("the density does not rise above its white level at low frequency")
    slope, intercept = np.polyfit(np.log(f[inside]), np.log(excess[inside]), 1)
    return math.exp(intercept), -slope


def fit_amplifier(frequency, gain, density, beta, slew, current=None):
    """Two-pole amplifier and white plus 1/f noise from an open-loop run.

    The gain-bandwidth product is taken where |A| equals the noise gain, the loop's
    crossover in readout, and the second pole from the phase where |A| reaches 1.
    The white level is the lowest input-referred density below that unity frequency.
    """
    f = np.asarray(frequency, dtype=float)
    a = np.asarray(gain, dtype=complex)
    if len(f) != len(a) or len(f) != len(density) or len(f) < 10:
        raise MeasureError("gain and density need the same frequencies, ten at least")
    magnitude = np.abs(a)
    dc_gain = magnitude[0]
    crossover = crossing(f, magnitude, 1.0 / beta)
    gbw = crossover / beta
    unity = crossing(f, magnitude, 1.0)
    phase = np.unwrap(np.angle(a))
    lag = -math.degrees(float(np.interp(math.log(unity), np.log(f), phase)))
    excess = lag - math.degrees(math.atan(unity * dc_gain / gbw))
    second = math.inf if excess <= 0 else unity / math.tan(math.radians(excess))
    d = np.asarray(density, dtype=float)
    white = float(np.min(d[f <= unity]))
    flicker, exponent = fit_flicker(f, d, white)
    table = () if current is None else (tuple(f), tuple(np.maximum(current, 1e-60)))
    return model.Amplifier(dc_gain=dc_gain, unity_hz=gbw, second_pole_hz=second,
                           white_v2_hz=white, flicker_v2=flicker, flicker_exponent=exponent,
                           slew_v_s=slew, current_table=table)


def capacitance(frequency, admittance):
    """Capacitance of an admittance at one frequency, from its imaginary part."""
    return abs(float(np.imag(admittance))) / (2 * math.pi * frequency)


def series_resistance(impedance):
    """Real part of an impedance, or of an admittance for a conductance, which must be positive."""
    resistance = float(np.real(impedance))
    if not resistance > 0:
        raise MeasureError(f"the real part {resistance:g} is not positive")
    return resistance


def channel_noise_factor(density, admittance, temperature_c):
    """A switch's noise current density against 4kT G, from the voltage density at its node.

    The node's only noisy element is the switch, so its current density is the voltage
    density times |Y|^2, and G is the real part of the admittance Y.
    """
    conductance = series_resistance(admittance)
    if not math.isfinite(density) or density < 0:
        raise MeasureError(f"the noise density {density:g} V^2/Hz is not usable")
    kt = BOLTZMANN * (temperature_c + 273.15)
    return density * abs(admittance) ** 2 / (4 * kt * conductance)


def slew_rate(time, values, start, edges=SLEW_EDGES_V):
    """Rate of rise between two levels above the value at `start`."""
    t = np.asarray(time, dtype=float)
    v = np.asarray(values, dtype=float)
    base = measure.value_at(t, v, start)
    crossings = []
    for edge in edges:
        above = np.nonzero((t >= start) & (v >= base + edge))[0]
        if len(above) == 0:
            raise MeasureError(f"the output never rises {edge:g} V above its start")
        k = above[0]
        crossings.append(t[k - 1] + (base + edge - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
    if not crossings[1] > crossings[0]:
        raise MeasureError("the slew edges are not in order")
    return (edges[1] - edges[0]) / (crossings[1] - crossings[0])


# BLOCK RUNS
class Runner:
    def __init__(self, folder, header, netlist, vdd, pixel=None):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.pixel = pixel or noise.LIB / "bench_pixel.spice"   # pixel and bitline
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(noise.SPICEINIT)

    def run(self, name, block, params, control, supplies=True):
        lines = [f"LEPCA model block run: {name}", f".include {self.header}",
                 f".include {self.netlist}", f".include {self.pixel}"]
        if supplies:
            lines.append(f".include {noise.LIB / 'bench_supplies.spice'}")
        lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
        lines.append(f".include {DECKS / block}")
        lines += [".control", "set wr_singlescale", "set wr_vecnames", control.strip(),
                  "quit", ".endc", ".end", ""]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        return noise.run_ngspice(self.folder, deck)

    def table(self, name, columns):
        return measure.read_wrdata(self.folder / name, columns)


def open_loop_control(tag, vo):
    """AC gain, bl admittance and input-referred noise of the open loop at one vo."""
    return f"""
alter vvotarget dc = {vo:.6f}
alter vfb dc = {vo:.6f}
alter vbl ac = 1
alter vfb ac = 0
op
echo "{tag}_vo = $&v(vo)"
ac dec 20 1 10g
let gain_re = real(-v(vo))
let gain_im = imag(-v(vo))
let ybl_im = imag(-i(vbl))
wrdata {tag}_ac.txt gain_re gain_im ybl_im
noise v(vo) vbl dec 20 1 10g
setplot previous
wrdata {tag}_noise.txt inoise_spectrum
noise v(iprobe) vbl dec 20 1 10g
setplot previous
wrdata {tag}_current.txt onoise_spectrum
"""


def held_input_control(tag):
    """Capacitance of the held reference input, and the input currents compared."""
    return f"""
alter vbl ac = 0
alter vheld ac = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let held_y_imag = imag(i(vheld))
echo "{tag}_held_y_imag = $&held_y_imag"
alter vheld ac = 0
alter vbl ac = 1
noise v(iprobeh) vbl dec 20 1 10g
setplot previous
wrdata {tag}_held_current.txt onoise_spectrum
noise v(iprobe,iprobeh) vbl dec 20 1 10g
setplot previous
wrdata {tag}_current_difference.txt onoise_spectrum
"""


def current_mismatch_pct(frequency, first, second, difference, at=MISMATCH_HZ):
    """Rms difference of two input currents against their mean, in %, at one frequency.

    Densities are in A^2/Hz. A small figure means that the two currents are one.
    """
    f = np.asarray(frequency, dtype=float)
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the current sweep")
    values = [float(np.interp(math.log(at), np.log(f), np.asarray(s, dtype=float)))
              for s in (first, second, difference)]
    if not all(math.isfinite(v) and v >= 0 for v in values) or values[0] + values[1] <= 0:
        raise MeasureError("the current densities must be finite, not negative and not both zero")
    return 100 * math.sqrt(values[2] / ((values[0] + values[1]) / 2))


def read_open_loop(runner, tag):
    f, ac = runner.table(f"{tag}_ac.txt", ["gain_re", "gain_im", "ybl_im"])
    fn, nz = runner.table(f"{tag}_noise.txt", ["inoise_spectrum"])
    fc, current = runner.table(f"{tag}_current.txt", ["onoise_spectrum"])
    if not (np.allclose(f, fn) and np.allclose(f, fc)):
        raise MeasureError(f"{tag}: the AC and noise sweeps have different frequencies")
    index = int(np.argmin(np.abs(f - PROBE_HZ)))
    c_node = abs(ac["ybl_im"][index]) / (2 * math.pi * f[index])
    return (f, ac["gain_re"] + 1j * ac["gain_im"], nz["inoise_spectrum"] ** 2, c_node,
            current["onoise_spectrum"] ** 2)


def access_high(pixel):
    """The access gate's high level, the v_acc_high parameter of the pixel file."""
    pixel = pathlib.Path(pixel)
    if not pixel.is_file():
        raise MeasureError(f"no pixel file {pixel}")
    for line in pixel.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].startswith("v_acc_high="):
            try:
                return float(words[1].partition("=")[2])
            except ValueError:
                break
    raise MeasureError(f"{pixel.name}: no numeric .param v_acc_high")


def state(vdd, rst=0, shr=0, shs=0, acc=False, acc_high=None):
    if acc and acc_high is None:
        raise MeasureError("acc is on, but its high level is not given")
    return {"rst_level": rst * vdd, "shr_level": shr * vdd, "shs_level": shs * vdd,
            "acc_level": acc_high if acc else rows.ACC_LOW}


def levels_control(vdd, rst=0, shr=0, shs=0, acc=False, acc_high=None):
    values = state(vdd, rst, shr, shs, acc, acc_high)
    return "\n".join(f"alter v{name.split('_')[0]} dc = {value:.6f}" for name, value in values.items())


def block_runs(runner, temperature):
    """The model's column at the runner's supply and the given temperature, with its figures."""
    vdd = runner.vdd
    high = access_high(runner.pixel)
    figures = {}

    # RESET LEVEL, CF AND THE RESET SWITCH
    # the open loop at vref: reset sample, then rst closed, then Cf and R_rst from vfb
    params = dict(state(vdd, shr=1), vo_target=VREF, bl_ac=1, fb_ac=0, bl_step=0)
    control = (open_loop_control("reset_sample", VREF) + held_input_control("reset_sample")
               + levels_control(vdd, rst=1, shr=1) + open_loop_control("reset", VREF)
               + f"""
alter vbl ac = 0
alter vfb ac = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let y = i(vbl)
let reset_conductance = real(y)
echo "reset_conductance = $&reset_conductance"
let reset_cf = imag(y)
echo "reset_cf = $&reset_cf"
""" + levels_control(vdd, shr=1) + f"""
op
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let y = i(vbl)
let open_cf = imag(y)
echo "open_cf = $&open_cf"
""")
    log = runner.run("open_loop_reset", "ota.spice", params, control)
    cf = abs(noise.read_value(log, "open_cf")) / (2 * math.pi * PROBE_HZ)
    r_reset = 1.0 / abs(noise.read_value(log, "reset_conductance"))
    reset_sample = read_open_loop(runner, "reset_sample")
    reset = read_open_loop(runner, "reset")
    c_input = reset_sample[3] - cf
    c_held = abs(noise.read_value(log, "reset_sample_held_y_imag")) / (2 * math.pi * PROBE_HZ)
    f_held, held = runner.table("reset_sample_held_current.txt", ["onoise_spectrum"])
    f_difference, difference = runner.table("reset_sample_current_difference.txt",
                                            ["onoise_spectrum"])
    if not (np.allclose(f_held, reset_sample[0]) and np.allclose(f_difference, reset_sample[0])):
        raise MeasureError("the input current sweeps have different frequencies")
    mismatch = current_mismatch_pct(reset_sample[0], reset_sample[4],
                                    held["onoise_spectrum"] ** 2, difference["onoise_spectrum"] ** 2)
    figures.update(cf_ff=cf * 1e15, c_input_ff=c_input * 1e15, r_reset_ohm=r_reset,
                   c_held_pf=c_held * 1e12, input_current_mismatch_pct=mismatch)

    # SIGNAL LEVEL, TRANSFER, A_DC(VO) AND SLEWING
    vo_signal = VREF + CHECK_CHARGE_E * ELECTRON / cf
    span = np.arange(SPAN_V[0], SPAN_V[1] + SPAN_STEP_V / 2, SPAN_STEP_V)
    sweep = "\n".join(
        f"alter vvotarget dc = {vo:.4f}\nalter vfb dc = {vo:.4f}\nop\n"
        f'echo "span_vo_{index} = $&v(vo)"\nac lin 1 1 1\nlet span_gain = mag(v(vo))\n'
        f'echo "span_{index} = $&span_gain"' for index, vo in enumerate(span))
    params = dict(state(vdd, shs=1), vo_target=vo_signal, bl_ac=1, fb_ac=0, bl_step=SLEW_STEP_V)
    control = (open_loop_control("signal", vo_signal)
               + levels_control(vdd, shs=1, acc=True, acc_high=high)
               + open_loop_control("transfer", vo_signal) + levels_control(vdd, shs=1)
               + "\nalter vbl ac = 1\n" + sweep + f"""
alter vvotarget dc = {VREF:.4f}
alter vfb dc = {VREF:.4f}
tran 0.05n 60n
wrdata slew.txt v(vo)
""")
    log = runner.run("open_loop_signal", "ota.spice", params, control)
    signal = read_open_loop(runner, "signal")
    transfer = read_open_loop(runner, "transfer")
    span_vo = np.array([noise.read_value(log, f"span_vo_{k}") for k in range(len(span))])
    span_gain = np.array([noise.read_value(log, f"span_{k}") for k in range(len(span))])
    time, wave = runner.table("slew.txt", ["v(vo)"])
    slew = slew_rate(time, wave["v(vo)"], 10e-9)
    figures.update(vo_signal_v=vo_signal, slew_v_us=slew * 1e-6)

    # PHOTODIODE AND ACCESS SWITCH
    params = dict(vref_level=VREF, acc_level=rows.ACC_LOW, vdd=vdd)
    control = f"""
op
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let y = 1/v(pd)
let pd_y_imag = imag(y)
echo "pd_y_imag = $&pd_y_imag"
alter vacc dc = {high:.6f}
op
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let y = 1/v(pd)
let acc_y_real = real(y)
echo "acc_y_real = $&acc_y_real"
let acc_y_imag = imag(y)
echo "acc_y_imag = $&acc_y_imag"
noise v(pd) ipd dec 1 {PROBE_HZ:g} {10 * PROBE_HZ:g}
setplot previous
let acc_noise = onoise_spectrum[0]^2
echo "acc_noise = $&acc_noise"
let acc_noise_hz = real(frequency[0])
echo "acc_noise_hz = $&acc_noise_hz"
"""
    log = runner.run("pixel", "pixel.spice", params, control, supplies=False)
    c_pd = capacitance(PROBE_HZ, 1j * noise.read_value(log, "pd_y_imag"))
    access = complex(noise.read_value(log, "acc_y_real"), noise.read_value(log, "acc_y_imag"))
    r_access = 1.0 / series_resistance(access)
    if not math.isclose(noise.read_value(log, "acc_noise_hz"), PROBE_HZ, rel_tol=1e-6):
        raise MeasureError("the access switch's noise was not taken at the probe frequency")
    access_gamma = channel_noise_factor(noise.read_value(log, "acc_noise"), access, temperature)

    # SAMPLING GATE AND HOLD CAPACITOR
    params = dict(vo_level=VREF, vbot_level=VREF, shr_level=vdd, shs_level=0, vdd=vdd)
    control = f"""
op
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let z = 1/(-i(vvo))
let hold_z_imag = imag(z)
echo "hold_z_imag = $&hold_z_imag"
ac lin 1 {RESISTANCE_PROBE_HZ:g} {RESISTANCE_PROBE_HZ:g}
let z = 1/(-i(vvo))
let gate_z_real = real(z)
echo "gate_z_real = $&gate_z_real"
"""
    log = runner.run("hold", "hold.spice", params, control, supplies=False)
    c_hold = 1.0 / (2 * math.pi * PROBE_HZ * abs(noise.read_value(log, "hold_z_imag")))
    r_gate = series_resistance(noise.read_value(log, "gate_z_real"))

    # READ SWITCH AND FOLLOWER
    params = dict(held_level=HELD_READ_V, vref_level=VREF)
    control = f"""
op
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let y = 1/v(sfg)
let sfg_y_real = real(y)
echo "sfg_y_real = $&sfg_y_real"
let sfg_y_imag = imag(y)
echo "sfg_y_imag = $&sfg_y_imag"
"""
    log = runner.run("read", "read.spice", params, control)
    c_gate = capacitance(PROBE_HZ, 1j * noise.read_value(log, "sfg_y_imag"))
    r_select = 1.0 / series_resistance(noise.read_value(log, "sfg_y_real"))

    control = """
op
ac dec 20 1 10g
let follower_mag = mag(v(out))
wrdata follower_ac.txt follower_mag
noise v(out) vsfg dec 20 1 10g
setplot previous
wrdata follower_noise.txt inoise_spectrum
"""
    runner.run("follower", "follower.spice", dict(held_level=HELD_READ_V), control)
    f_follower, ac = runner.table("follower_ac.txt", ["follower_mag"])
    _, nz = runner.table("follower_noise.txt", ["inoise_spectrum"])
    follower_gain = float(ac["follower_mag"][0])
    follower_hz = crossing(f_follower, ac["follower_mag"], follower_gain / math.sqrt(2))
    below = f_follower <= follower_hz
    follower_white = float(np.min(nz["inoise_spectrum"][below] ** 2))

    # AMPLIFIERS BY PHASE
    beta = cf / (cf + c_input)
    beta_transfer = cf / (cf + c_input + c_pd)
    amplifiers = {}
    # With rst closed the current probe on bl also carries the reset switch's channel
    # noise, which the model counts as its own term, so the reset amplifier takes the
    # input current noise measured with rst open.
    open_current = reset_sample[4]
    for name, (f, gain, density, _, current), feedback in (
            ("reset_sample", reset_sample, beta), ("reset", reset, 1.0),
            ("signal", signal, beta), ("transfer", transfer, beta_transfer)):
        if name == "reset":
            current = open_current
        amplifiers[name] = fit_amplifier(f, gain, density, min(feedback, 0.5), slew, current)

    column = model.Column(
        amplifier=amplifiers["reset_sample"], cf=cf, c_input=c_input, c_photodiode=c_pd,
        r_reset=r_reset, r_access=r_access, access_gamma=access_gamma, r_gate=r_gate, c_hold=c_hold,
        follower_gain=follower_gain, follower_hz=follower_hz,
        follower_white_v2_hz=follower_white, r_select=r_select, c_follower_gate=c_gate,
        sample_delay_s=noise.SAMPLE_DELAY, temperature_c=temperature, c_held=c_held,
        reset_amplifier=amplifiers["reset"], signal_amplifier=amplifiers["signal"],
        transfer_amplifier=amplifiers["transfer"])
    figures.update(
        c_photodiode_ff=c_pd * 1e15, c_input_transfer_ff=(transfer[3] - cf) * 1e15,
        r_access_ohm=r_access, access_gamma=access_gamma, r_gate_ohm=r_gate, c_hold_pf=c_hold * 1e12,
        r_select_ohm=r_select, c_follower_gate_ff=c_gate * 1e15, follower_gain=follower_gain,
        follower_mhz=follower_hz * 1e-6, follower_white_nv=math.sqrt(follower_white) * 1e9,
        noise_gain=1 / beta)
    for name, amplifier in amplifiers.items():
        figures.update({
            f"{name}_a_dc_db": 20 * math.log10(amplifier.dc_gain),
            f"{name}_gbw_mhz": amplifier.unity_hz * 1e-6,
            f"{name}_p2_mhz": amplifier.second_pole_hz * 1e-6,
            f"{name}_white_nv": math.sqrt(amplifier.white_v2_hz) * 1e9,
            f"{name}_flicker_1k_nv": math.sqrt(amplifier.density(1e3)) * 1e9,
            f"{name}_flicker_exponent": amplifier.flicker_exponent,
            f"{name}_current_1m_fa": math.sqrt(amplifier.current_density(1e6)) * 1e15})
    return column, figures, (span_vo, span_gain)


def evaluate(column, span):
    result = model.noise(column)
    span_vo, span_gain = span
    beta = column.beta()
    errors = [model.gain_error(beta, a) * 100 for a in span_gain]
    charges = np.linspace(0, rows.FULL_SCALE_E * ELECTRON, 31)
    curve = model.transfer_curve(column, charges, VREF, span_vo, span_gain)
    transfer = column.phase_amplifier("transfer")
    return {
        "model_read_noise_e": result.read_noise_e,
        "model_noise_ota_cds_e": result.samples_cds_e,
        "model_noise_photodiode_e": math.sqrt(2) * result.transfer_e,
        "model_noise_buffer_e": math.sqrt(2) * result.read_e,
        "model_noise_reset_e": result.reset_e,
        "model_noise_reset_switch_e": result.reset_switch_e,
        "model_noise_reset_amplifier_e": result.reset_amplifier_e,
        "model_noise_reset_sample_e": result.reset_sample_e,
        "model_noise_signal_sample_e": result.signal_sample_e,
        "model_read_noise_no_cds_e": model.noise(column, cds=False).read_noise_e,
        "model_gain_error_pct": float(np.interp(VREF, span_vo, errors)),
        "model_gain_error_span_pct": max(errors) - min(errors),
        "model_inl_pct": measure.endpoint_inl_pct(charges, curve),
        "model_settle_ns": model.settling_time(transfer, column.beta(transfer=True), STEP_V,
                                               BAND_FRACTION) * 1e9,
    }


ORDER = ["noise_agreement_pct", "model_read_noise_e", "estimate_read_noise_e",
         "model_noise_ota_cds_e", "estimate_noise_ota_cds_e", "model_noise_photodiode_e",
         "estimate_noise_photodiode_e", "model_noise_buffer_e", "estimate_noise_buffer_e",
         "model_noise_reset_sample_e", "estimate_noise_reset_sample_e",
         "model_noise_signal_sample_e", "estimate_noise_signal_sample_e",
         "model_noise_reset_e", "model_noise_reset_switch_e", "model_noise_reset_amplifier_e",
         "estimate_noise_frozen_e", "model_read_noise_no_cds_e", "model_gain_error_pct",
         "model_gain_error_span_pct", "model_inl_pct", "model_settle_ns"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the column model on block runs, against the noise estimate")
    parser.parse_args(argv)
    env = {name: os.environ.get(f"SIGNOFF_{name}")
           for name in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP")}
    missing = [f"SIGNOFF_{name}" for name, value in env.items() if not value]
    if missing:
        print(f"error: {', '.join(missing)} not set; run under signoff", file=sys.stderr)
        return 2
    folder = pathlib.Path(env["DIR"])
    try:
        vdd, temperature = float(env["VDD"]), float(env["TEMP"])
        runner = Runner(folder / "blocks", env["HEADER"], env["NETLIST"], vdd)
        column, figures, span = block_runs(runner, temperature)
        figures.update(evaluate(column, span))
        estimate = noise.estimate(folder / "estimate", env["HEADER"], env["NETLIST"], vdd, row=False)
    except (MeasureError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in estimate.items():
        if name == "read_noise_e" or name.startswith("noise_"):
            figures[f"estimate_{name}"] = value
    figures["noise_agreement_pct"] = (abs(figures["model_read_noise_e"] - estimate["read_noise_e"])
                                      / estimate["read_noise_e"] * 100)
    print("* model figures are estimates from block runs at this corner; estimate_* come from"
          " .noise on the whole column")
    rest = sorted(name for name in figures if name not in ORDER)
    for name in ORDER + rest:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
