"""Model of the LEPCA column: gain error, settling and the noise of each row phase.

Every figure is an estimate from small-signal equations. The parameters are measured
on the blocks at one corner (lepca.modelbench), or set by hand for another design.
"""

from dataclasses import dataclass
import math

import numpy as np

from lepca import measure
from lepca.measure import BOLTZMANN, ELECTRON, MeasureError

# FREQUENCY SWEEP
# Fixed for every evaluation, so a pole anywhere from a fraction of a hertz to beyond
# 10 GHz is integrated on the same points.
SWEEP_START_HZ = 1.0
SWEEP_STOP_HZ = 1e14
POINTS_PER_DECADE = 40


def sweep():
    decades = math.log10(SWEEP_STOP_HZ / SWEEP_START_HZ)
    return np.logspace(math.log10(SWEEP_START_HZ), math.log10(SWEEP_STOP_HZ),
                       int(round(decades * POINTS_PER_DECADE)) + 1)


def integrate(frequency, density):
    """Integral of a one-sided density from 0 to infinity.

    The sweep is integrated on a logarithmic scale. Below its start the density is
    taken as flat, and above its top it falls as 1/f^2, the roll-off of every
    bandwidth in this model.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if len(f) != len(s) or len(f) < 2:
        raise MeasureError("noise density needs at least two points of equal count")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("noise frequencies must be positive and rise")
    if np.any(~np.isfinite(s)) or np.any(s < 0):
        raise MeasureError("noise density must be finite and not negative")
    body = float(np.trapezoid(s * f, np.log(f)))
    return s[0] * f[0] + body + s[-1] * f[-1]


# AMPLIFIER
@dataclass(frozen=True)
class Amplifier:
    """Open-loop voltage gain and input-referred noise of the OTA with its load.

    gain(f) = A_dc / ((1 + j f/p1) (1 + j f/p2)), with p1 = f_unity / A_dc; the
    density is S_white + K / f^alpha. The input current noise is the density of the
    current that the amplifier pushes into each of its inputs (the tail node's noise
    through the pair's gate capacitance), given as a measured table of frequencies and
    densities and taken as zero outside it. Both inputs receive the same current.
    """
    dc_gain: float
    unity_hz: float
    second_pole_hz: float = math.inf
    white_v2_hz: float = 0.0
    flicker_v2: float = 0.0
    flicker_exponent: float = 1.0
    slew_v_s: float = math.inf
    current_table: tuple = ()

    def __post_init__(self):
        if self.current_table:
            frequency, density = (np.asarray(x, dtype=float) for x in self.current_table)
            if (len(frequency) < 2 or len(frequency) != len(density)
                    or np.any(np.diff(frequency) <= 0) or np.any(density <= 0)):
                raise MeasureError("the input current noise needs rising frequencies and "
                                   "positive densities")
        if not self.dc_gain > 1 or not self.unity_hz > 0 or not self.second_pole_hz > 0:
            raise MeasureError("the amplifier needs a gain above 1 and positive poles")
        if self.white_v2_hz < 0 or self.flicker_v2 < 0 or not self.slew_v_s > 0:
            raise MeasureError("noise densities must not be negative, the slew rate positive")

    def gain(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        first = self.unity_hz / self.dc_gain
        second = 1.0 if math.isinf(self.second_pole_hz) else 1 + s / self.second_pole_hz
        return self.dc_gain / ((1 + s / first) * second)

    def density(self, frequency):
        f = np.asarray(frequency, dtype=float)
        return self.white_v2_hz + self.flicker_v2 / f ** self.flicker_exponent

    def current_density(self, frequency):
        f = np.asarray(frequency, dtype=float)
        if not self.current_table:
            return np.zeros_like(f)
        table_f, table_s = (np.asarray(x, dtype=float) for x in self.current_table)
        inside = (f >= table_f[0]) & (f <= table_f[-1])
        logs = np.interp(np.log(f), np.log(table_f), np.log(table_s))
        return np.where(inside, np.exp(logs), 0.0)

    def input_density(self, frequency, capacitance, held=math.inf):
        """Differential input density with the current noise on both inputs' capacitances.

        The same current lifts the inverting input by i / (jw C) and the held
        reference input by i / (jw C_held), so the two partly cancel. A reference on a
        source has an infinite C_held.
        """
        f = np.asarray(frequency, dtype=float)
        weight = (1 / capacitance - 1 / held) / (2 * math.pi * f)
        return self.density(f) + self.current_density(f) * weight ** 2


# COLUMN
@dataclass(frozen=True)
class Column:
    """Capacitances, switch resistances and the follower around the amplifier.

    c_input is everything on bl besides Cf with the access switch open: the bitline,
    the OTA's input and the reset switch. c_held is the capacitance of the OTA's held
    reference input while rst is open, its own capacitor and the pair's gate.
    """
    amplifier: Amplifier
    cf: float
    c_input: float
    c_photodiode: float
    r_reset: float
    r_access: float
    r_gate: float
    c_hold: float
    follower_gain: float = 1.0
    follower_hz: float = math.inf
    follower_white_v2_hz: float = 0.0
    r_select: float = 0.0
    c_follower_gate: float = 0.0
    sample_delay_s: float = 0.0
    temperature_c: float = 27.0
    c_held: float = math.inf
    access_gamma: float = 1.0             # access switch's noise current against 4kT/R_acc
    reset_amplifier: Amplifier = None     # rst and shr closed
    signal_amplifier: Amplifier = None    # shs closed, vo at the signal level
    transfer_amplifier: Amplifier = None  # acc and shs closed

    def __post_init__(self):
        for name in ("cf", "c_input", "c_photodiode", "c_hold", "c_held"):
            if not getattr(self, name) > 0:
                raise MeasureError(f"{name} must be positive")
        for name in ("r_reset", "r_access", "r_gate", "r_select", "c_follower_gate",
                     "follower_white_v2_hz", "sample_delay_s", "access_gamma"):
            if getattr(self, name) < 0:
                raise MeasureError(f"{name} must not be negative")
        if not self.follower_gain > 0 or not self.follower_hz > 0:
            raise MeasureError("the follower needs a positive gain and bandwidth")

    def phase_amplifier(self, phase):
        """The amplifier as loaded and biased in one phase, or the reset-sample one."""
        return getattr(self, f"{phase}_amplifier") or self.amplifier

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature_c + 273.15)

    def beta(self, transfer=False):
        """Feedback factor Cf / (Cf + C_in), with C_pd on bl while acc is on."""
        load = self.c_input + (self.c_photodiode if transfer else 0.0)
        return self.cf / (self.cf + load)

    def noise_gain(self, transfer=False):
        return 1.0 / self.beta(transfer)


def closed_loop(amplifier, beta, frequency):
    """vo over the amplifier's input-referred source: A / (1 + beta A)."""
    a = amplifier.gain(frequency)
    return a / (1 + beta * a)


# GAIN ERROR
def gain_error(beta, dc_gain):
    """Relative loss of the charge gain 1/Cf: 1 / (beta A), to first order."""
    return 1.0 / (beta * dc_gain)


def transfer_curve(column, charges, vo_start, vo_levels, dc_gains):
    """vo for each charge, with the gain taken from A_dc(vo) where vo lands.

    vo - vo_start = Q / Cf / (1 + 1 / (beta A(vo))), solved by fixed-point steps.
    """
    levels = np.asarray(vo_levels, dtype=float)
    gains = np.asarray(dc_gains, dtype=float)
    if len(levels) < 2 or len(levels) != len(gains) or np.any(np.diff(levels) <= 0):
        raise MeasureError("A_dc(vo) needs at least two rising vo levels")
    if np.any(gains <= 1):
        raise MeasureError("A_dc(vo) must be above 1")
    beta = column.beta()
    out = []
    for charge in charges:
        vo = vo_start + charge / column.cf
        for _ in range(20):
            if not levels[0] - 1e-3 <= vo <= levels[-1] + 1e-3:
                raise MeasureError(f"vo {vo:.3f} V lies outside the measured A_dc span "
                                   f"{levels[0]:.3f} to {levels[-1]:.3f} V")
            a = float(np.interp(vo, levels, gains))
            vo = vo_start + charge / column.cf / (1 + 1 / (beta * a))
        out.append(vo)
    return np.array(out)


# SETTLING
def settling_time(amplifier, beta, step_v, band_fraction):
    """Time to settle within band_fraction of a step: slewing, then the closed-loop poles.

    The amplifier slews until the error left is the one its closed-loop bandwidth
    can take at the slew rate, SR / (beta 2 pi f_unity). The rest settles as the two
    poles of 1 + beta A(s) = 0.
    """
    if not step_v > 0 or not 0 < band_fraction < 1:
        raise MeasureError("settling needs a positive step and a band between 0 and 1")
    p1 = 2 * math.pi * amplifier.unity_hz / amplifier.dc_gain
    p2 = 2 * math.pi * amplifier.second_pole_hz
    bandwidth = 2 * math.pi * beta * amplifier.unity_hz
    linear_v = min(step_v, amplifier.slew_v_s / bandwidth)
    slew_s = (step_v - linear_v) / amplifier.slew_v_s

    # poles of s^2 + (p1 + p2) s + p1 p2 (1 + beta A_dc)
    if math.isinf(p2):
        poles = [-p1 * (1 + beta * amplifier.dc_gain)]
    else:
        poles = list(np.roots([1.0, p1 + p2, p1 * p2 * (1 + beta * amplifier.dc_gain)]))
    slowest = min(abs(complex(p).real) for p in poles)
    if slowest <= 0:
        raise MeasureError("the closed loop is not stable")
    time = np.linspace(0.0, 40.0 / slowest, 400001)
    if len(poles) == 1:
        error = np.exp(poles[0] * time)
    else:
        s1, s2 = complex(poles[0]), complex(poles[1])
        if abs(s1 - s2) < 1e-9 * abs(s1):
            error = ((1 - s1 * time) * np.exp(s1 * time)).real
        else:
            error = (-(s2 * np.exp(s1 * time) - s1 * np.exp(s2 * time)) / (s1 - s2)).real
    band = band_fraction * step_v / linear_v
    outside = np.nonzero(np.abs(error) > band)[0]
    linear_s = 0.0 if len(outside) == 0 else time[min(outside[-1] + 1, len(time) - 1)]
    return slew_s + linear_s


# NOISE BY PHASE
def reset_charge_densities(column, frequency):
    """Densities of the charge frozen on bl when rst opens, switch and amplifier parts.

    With rst closed, vo = A (v_n - v_bl) and the switch's noise current flows between
    vo and bl, as the amplifier's input current noise does into bl. The charge left
    on bl is C_in v_bl + Cf (v_bl - vo).
    """
    f = np.asarray(frequency, dtype=float)
    w = 2 * math.pi * f
    amplifier = column.phase_amplifier("reset")
    a = amplifier.gain(f)
    feedback = 1.0 / column.r_reset + 1j * w * column.cf
    node = 1j * w * column.c_input + feedback * (1 + a)
    charge_per_vbl = column.c_input + column.cf * (1 + a)
    switch = charge_per_vbl / node
    source = charge_per_vbl * feedback * a / node - column.cf * a
    current = 4 * column.kt / column.r_reset
    return (current * np.abs(switch) ** 2,
            amplifier.density(f) * np.abs(source) ** 2
            + amplifier.current_density(f) * np.abs(switch) ** 2)


def sample_density(column, frequency, amplifier=None):
    """Density of the voltage held across a hold capacitor while it tracks vo.

    The amplifier's noise reaches vo with the noise gain up to the loop's bandwidth,
    its input current noise as the difference of the voltages it makes on bl's whole
    capacitance and on the held reference input, and both are filtered by the
    sampling gate and the hold capacitor, whose own thermal noise adds kT/C_H.
    """
    amplifier = amplifier or column.amplifier
    f = np.asarray(frequency, dtype=float)
    hold = 1.0 / (1 + 2j * math.pi * f * column.r_gate * column.c_hold)
    vo = closed_loop(amplifier, column.beta(), f)
    total = column.cf + column.c_input
    return (amplifier.input_density(f, total, column.c_held) * np.abs(vo) ** 2 * np.abs(hold) ** 2
            + 4 * column.kt * column.r_gate * np.abs(hold) ** 2)


def photodiode_density(column, frequency):
    """Density of the photodiode voltage at the end of transfer.

    bl follows the amplifier's input-referred noise inside the loop's bandwidth, as it
    follows the held reference input that the input current lifts. The same current
    on bl itself is held down by the loop. The access switch adds its own noise on
    C_pd, gamma times that of a resistor of R_acc.
    """
    f = np.asarray(frequency, dtype=float)
    amplifier = column.phase_amplifier("transfer")
    beta = column.beta(transfer=True)
    a = amplifier.gain(f)
    total = column.cf + column.c_input + column.c_photodiode
    voltage = amplifier.density(f) * np.abs(beta * a / (1 + beta * a)) ** 2
    current = (amplifier.current_density(f) / (2 * math.pi * f) ** 2
               * np.abs((beta * a / column.c_held + 1 / total) / (1 + beta * a)) ** 2)
    pole = 1.0 / (1 + 2j * math.pi * f * column.r_access * column.c_photodiode)
    switch = 4 * column.kt * column.access_gamma * column.r_access
    return (voltage + current + switch) * np.abs(pole) ** 2


def read_density(column, frequency):
    """Density at the buffer output during one read.

    The read switch's noise charges the follower's gate through C_R, and the
    follower adds its own noise; both pass the follower's bandwidth.
    """
    f = np.asarray(frequency, dtype=float)
    gate = 1.0 / (1 + 2j * math.pi * f * column.r_select * column.c_follower_gate)
    follower = column.follower_gain / (1 + 1j * f / column.follower_hz)
    at_gate = 4 * column.kt * column.r_select * np.abs(gate) ** 2 + column.follower_white_v2_hz
    return at_gate * np.abs(follower) ** 2


@dataclass(frozen=True)
class Noise:
    reset_e: float
    reset_switch_e: float
    reset_amplifier_e: float
    reset_sample_e: float
    signal_sample_e: float
    transfer_e: float
    read_e: float
    samples_cds_e: float
    read_noise_e: float


def noise(column, cds=True):
    """Read noise and its terms in electrons at the input (Cf).

    With CDS the charge frozen at reset is common to both samples and cancels, and
    the buffer is read twice. Without it the frozen charge, the signal sample, the
    photodiode and one read remain. The photodiode's share counts twice with CDS,
    because the charge it keeps is read again with the next frame while its opposite
    is in this row's signal sample.
    """
    f = sweep()
    per_electron = ELECTRON / column.cf
    switch, amplifier = reset_charge_densities(column, f)
    reset_switch = math.sqrt(integrate(f, switch)) / ELECTRON
    reset_amplifier = math.sqrt(integrate(f, amplifier)) / ELECTRON
    reset = math.hypot(reset_switch, reset_amplifier)

    s_reset = sample_density(column, f)
    s_signal = sample_density(column, f, column.phase_amplifier("signal"))
    reset_sample = math.sqrt(integrate(f, s_reset)) / per_electron
    signal_sample = math.sqrt(integrate(f, s_signal)) / per_electron
    samples = measure.cds_density(f, s_reset, s_signal, column.sample_delay_s)
    samples_cds = math.sqrt(integrate(f, samples)) / per_electron

    transfer = math.sqrt(integrate(f, photodiode_density(column, f))) * column.c_photodiode / ELECTRON
    read = (math.sqrt(integrate(f, read_density(column, f))) / column.follower_gain
            / per_electron)

    photodiode = math.sqrt(2) * transfer
    if cds:
        total = measure.root_sum_square([samples_cds, photodiode, math.sqrt(2) * read])
    else:
        total = measure.root_sum_square([reset, signal_sample, photodiode, read])
    return Noise(reset, reset_switch, reset_amplifier, reset_sample, signal_sample,
                 transfer, read, samples_cds, total)

