import math
import pathlib
import subprocess

import numpy as np
import pytest

from lepca import doubling, measure, noise, rows
from lepca.measure import BOLTZMANN, MeasureError

CASES = pathlib.Path(__file__).parent / "cases"


def test_read_value_finds_an_echoed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\nvo_op = 0.5775\ncf = 2.5e-14\n")
    assert noise.read_value(log, "vo_op") == pytest.approx(0.5775)
    assert noise.read_value(log, "cf") == pytest.approx(2.5e-14)


def test_read_value_rejects_missing_or_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vo_op = \ncf = nonsense\n")
    with pytest.raises(MeasureError):
        noise.read_value(log, "vo_op")
    with pytest.raises(MeasureError):
        noise.read_value(log, "cf")
    with pytest.raises(MeasureError):
        noise.read_value(log, "cpd")


def test_read_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency onoise_spectrum\n1 2e-9\n10 1e-9\n")
    frequency, density = noise.read_spectrum(path)
    assert list(frequency) == [1.0, 10.0]
    assert density[0] == pytest.approx(4e-18)


def test_read_spectrum_of_a_failed_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        noise.read_spectrum(CASES / "wave_garbled.txt")


# PHASE DECKS
# Each phase's bias point as static levels (1 = VDD, 0 = 0 V; acc is the rows' ACC_LOW low
# and v_acc_high high), as the decks under benches/noise must write them.
STATES = {
    "reset": dict(rst=1, shr=1, shs=0, rd=0, pre=1, selr=0, sels=0, acc=0),
    "reset_sample": dict(rst=0, shr=1, shs=0, rd=0, pre=1, selr=0, sels=0, acc=0),
    "signal_sample": dict(rst=0, shr=0, shs=1, rd=0, pre=1, selr=0, sels=0, acc=0),
    "transfer": dict(rst=0, shr=0, shs=1, rd=0, pre=1, selr=0, sels=0, acc=1),
    "read": dict(rst=1, shr=0, shs=0, rd=1, pre=0, selr=1, sels=0, acc=0),
}
SERVOED = ["reset_sample", "signal_sample", "transfer"]


def deck_levels(phase):
    """Every `vNAME NAME 0 VALUE` source line of a phase deck, as NAME: [VALUE, ...]."""
    found = {}
    for line in noise.deck_path(phase).read_text().splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == f"v{parts[1]}" and parts[2] == "0":
            found.setdefault(parts[1], []).append(parts[3])
    return found


@pytest.mark.parametrize("phase", list(STATES))
def test_phase_deck_writes_each_level_once(phase):
    levels = {"acc": ("{v_acc_high}", f"{rows.ACC_LOW:g}")}
    expected = {name: [levels.get(name, ("{vdd}", "0"))[0 if high else 1]]
                for name, high in STATES[phase].items()}
    assert deck_levels(phase) == expected


def test_reset_sample_keeps_the_pixel_off():
    assert deck_levels("reset_sample")["acc"] == [f"{rows.ACC_LOW:g}"]
    assert deck_levels("transfer")["acc"] == ["{v_acc_high}"]


def test_decks_hold_no_parameter_defaults():
    for path in noise.DECKS.glob("*.spice"):
        assert not [line for line in path.read_text().lower().splitlines()
                    if line.strip().startswith(".param")], path.name


def test_a_missing_phase_deck_fails_clearly(monkeypatch, tmp_path):
    (tmp_path / "column.spice").write_text("* column\n")
    monkeypatch.setattr(noise, "DECKS", tmp_path)
    with pytest.raises(MeasureError, match="no deck transfer: .*transfer.spice is missing"):
        noise.includes("transfer")


def test_includes_end_in_the_phase_deck():
    files = noise.includes("read")
    assert [path.name for path in files] == ["bench_pixel.spice", "bench_supplies.spice",
                                             "column.spice", "read.spice"]
    assert all(path.is_absolute() and path.is_file() for path in files)
    assert [path.name for path in noise.includes("check")][-2:] == ["rows_noise_check.spice",
                                                                    "check.spice"]


def test_wrapper_order():
    text = noise.wrapper("transfer", "/h.spice", "/n.spice", [pathlib.Path("/a.spice")],
                         {"rdc": "1e+10", "ibl_start": "2.5e-11"}, ".control\nop\n.endc")
    assert text.splitlines() == ["LEPCA noise estimate: transfer", ".include /h.spice",
                                 ".include /n.spice", ".include /a.spice",
                                 ".param rdc=1e+10 ibl_start=2.5e-11", ".control", "op", ".endc",
                                 ".end"]


def run_phase_deck(tmp_path, phase, params):
    """A servoed phase deck on a stand-in for the column: resistors from bl and vo to ground."""
    (tmp_path / ".spiceinit").write_text(noise.SPICEINIT)
    (tmp_path / "header.spice").write_text(".param vdd=1.8 v_acc_high=1.3\n")
    (tmp_path / "stub.spice").write_text("vvss vss 0 0\nrbl bl 0 1k\nrvo vo 0 1k\nrpd pd 0 1k\n"
                                         "vvref vref 0 0.55\n")
    deck = noise.write_deck(tmp_path, phase, noise.wrapper(
        phase, tmp_path / "header.spice", tmp_path / "stub.spice", [noise.deck_path(phase)],
        params, '.control\nop\necho "vo_op = $&v(vo)"\nquit\n.endc'))
    return noise.run_ngspice(tmp_path, deck)


@pytest.mark.parametrize("phase", SERVOED)
def test_phase_deck_takes_its_values_from_the_wrapper(tmp_path, phase):
    # 1 uA out of bl, which has 1 kOhm to ground and 2 kOhm (rdc) to vo, which has 1 kOhm
    log = run_phase_deck(tmp_path, phase, {"rdc": "2k", "ibl_start": "1u"})
    assert noise.read_value(log, "vo_op") == pytest.approx(-0.25e-3, rel=1e-6)


@pytest.mark.parametrize("phase", SERVOED)
@pytest.mark.parametrize("missing", ["rdc", "ibl_start"])
def test_a_wrapper_missing_a_parameter_fails(tmp_path, phase, missing):
    params = {name: value for name, value in {"rdc": "1e+10", "ibl_start": "0"}.items()
              if name != missing}
    with pytest.raises(MeasureError, match=rf"ngspice failed \(Undefined parameter \[{missing}\]\)"):
        run_phase_deck(tmp_path, phase, params)


def test_main_refuses_a_short_dc_path(monkeypatch, tmp_path):
    for name in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path) if name != "VDD" else "1.8")
    assert noise.main(["--dc-resistance", "1e9"]) == 2


def test_main_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert noise.main([]) == 2


def test_a_failed_ngspice_run_is_an_error(tmp_path):
    (tmp_path / ".spiceinit").write_text(noise.SPICEINIT)
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nnoise v(a) vmissing dec 1 1 10\nquit\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        noise.run_ngspice(tmp_path, deck)


@pytest.mark.parametrize("resistance", ["10g", "1g", "100meg"])
def test_capacitance_probe_ignores_a_parallel_resistor(tmp_path, resistance):
    (tmp_path / ".spiceinit").write_text(noise.SPICEINIT)
    deck = tmp_path / "probe.sp"
    deck.write_text("capacitance probe\niprobe 0 a dc 0 ac 1\nc1 a 0 20f\n"
                    f"r1 a 0 {resistance}\n.control\nop\n"
                    + noise.capacitance_probe("cf", "a", 1e4) + "quit\n.endc\n.end\n")
    log = noise.run_ngspice(tmp_path, deck)
    assert noise.read_value(log, "cf") == pytest.approx(20e-15, rel=1e-3)


# SWEEP TOP
def rc_run(corner, calls):
    def run(top):
        calls.append(top)
        frequency = np.logspace(0, math.log10(top), 20 * round(math.log10(top)) + 1)
        density = 1e-16 / (1 + (frequency / corner) ** 2)
        return frequency, [density], top
    return run


def test_sweep_rises_until_the_spectrum_settles():
    calls = []
    # a 5 GHz corner needs about 1000 times its frequency for 0.5% in the top decade
    frequency, (density,), top = noise.settled_sweep("pd", rc_run(5e9, calls))
    assert calls == [1e12, 1e13]
    assert frequency[-1] == pytest.approx(1e13) and top == 1e13
    assert measure.integrate(frequency, density) == pytest.approx(1e-16 * math.pi / 2 * 5e9, rel=0.01)


def test_sweep_that_never_settles_fails():
    calls = []
    with pytest.raises(MeasureError, match="top decade"):
        noise.settled_sweep("pd", rc_run(1e17, calls))
    assert calls == list(noise.SWEEP_TOPS_HZ)


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_fails_on_its_worst_spectrum(order):
    def run(top):
        frequency = np.logspace(0, math.log10(top), 241)
        fast = 1 / (1 + (frequency / 1e17) ** 2)
        slow = 1 / (1 + (frequency / 1e3) ** 2)
        return frequency, [slow, fast][::order], None
    with pytest.raises(MeasureError):
        noise.settled_sweep("both", run)


def test_ngspice_rc_settles_at_kt_over_c(tmp_path):
    # 2.5 kOhm on 15 fF, the access switch on the photodiode, corner near 4 GHz
    (tmp_path / ".spiceinit").write_text(noise.SPICEINIT)

    def run(top):
        deck = tmp_path / "rc.sp"
        deck.write_text("rc\nvin in 0 dc 0 ac 1\nr1 in a 2.5k\nc1 a 0 15f\n.options temp=27\n"
                        ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
                        + noise.noise_block("a", "rc", top, reference="vin") + "quit\n.endc\n.end\n")
        noise.run_ngspice(tmp_path, deck)
        frequency, density = noise.read_spectrum(tmp_path / "rc.txt")
        return frequency, [density], top

    frequency, (density,), _ = run(1e10)
    with pytest.raises(MeasureError):
        measure.converged_integral(frequency, density)
    frequency, (density,), top = noise.settled_sweep("rc", run)
    assert top == 1e13
    assert measure.converged_integral(frequency, density) == pytest.approx(
        BOLTZMANN * 300.15 / 15e-15, rel=0.005)


# HOLD SAMPLES
def test_hold_samples_are_taken_across_the_capacitors():
    assert "noise v(xcds.top_r,xcds.bottom_r) vnoise_ref" in noise.noise_block(noise.HOLD_RESET, "r", 1e12)
    assert "noise v(xcds.top_s,xcds.bottom_s) vnoise_ref" in noise.noise_block(noise.HOLD_SIGNAL, "s", 1e12)


# BIAS SERVO
@pytest.mark.parametrize("direction", ["vo 0", "0 vo"])
@pytest.mark.parametrize("target", [0.556, 0.811])
def test_servo_brings_vo_to_the_target(tmp_path, direction, target):
    # 8 pA of leakage through 10 GOhm, with the servoed source either way round
    (tmp_path / ".spiceinit").write_text(noise.SPICEINIT)
    deck = tmp_path / "servo.sp"
    deck.write_text(f"servo\nvbl bl 0 0.55\nrdc vo bl 10g\nileak 0 vo dc 8p\nibl {direction} dc 0\n"
                    ".control\n" + noise.servo("ibl", target, 10e9, 0.0)
                    + '\necho "vo_op = $&v(vo)"\nquit\n.endc\n.end\n')
    log = noise.run_ngspice(tmp_path, deck)
    assert noise.read_value(log, "vo_op") == pytest.approx(target, abs=1e-4)


@pytest.mark.parametrize("op, tran", [(0.639, 0.556), (0.556, 0.639), (0.8931, 0.8811)])
def test_bias_too_far_from_the_transient_fails(op, tran):
    with pytest.raises(MeasureError, match="mV apart"):
        noise.check_bias("reset sample", op, tran)


@pytest.mark.parametrize("op, tran", [(0.559, 0.556), (0.556, 0.559)])
def test_bias_near_the_transient_passes(op, tran):
    noise.check_bias("reset sample", op, tran)


def test_bias_check_rejects_nan():
    with pytest.raises(MeasureError):
        noise.check_bias("signal sample", math.nan, 0.81)


def test_a_failed_estimate_exits_non_zero(monkeypatch, tmp_path, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "VDD"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path) if name != "VDD" else "1.8")

    def truncated(*args):
        raise MeasureError("photodiode: the top decade up to 1e+18 Hz still carries 3% of the integral")
    monkeypatch.setattr(noise, "estimate", truncated)
    assert noise.main([]) == 1
    assert "top decade" in capsys.readouterr().err


# DC PATH DOUBLED
def fake_signoff(monkeypatch, tmp_path, figures, returncode=0):
    monkeypatch.chdir(tmp_path)

    def run(command, **kwargs):
        bench, corner, out = command[3], command[5], pathlib.Path(command[7])
        if bench in figures:
            log = out / "spec" / bench / corner / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(figures[bench])
        return subprocess.CompletedProcess(command, returncode, "", "")
    monkeypatch.setattr(doubling.subprocess, "run", run)


@pytest.mark.parametrize("doubled, status", [("156.0", 0), ("160.0", 1), ("150.0", 1)])
def test_doubling_record(monkeypatch, tmp_path, doubled, status):
    fake_signoff(monkeypatch, tmp_path, {"noise": "read_noise_e = 155.0\n",
                                         "noise_doubled": f"x = 1\nread_noise_e = {doubled}\n"})
    record = tmp_path / "record.md"
    assert doubling.main(["--corner", "tt", "--record", str(record)]) == status
    assert f"| tt | 155.00 | {float(doubled):.2f} |" in record.read_text()


@pytest.mark.parametrize("figures, returncode", [
    ({"noise": "read_noise_e = 155.0\n", "noise_doubled": "read_noise_e = \n"}, 0),
    ({"noise": "read_noise_e = 155.0\n"}, 0),
    ({"noise": "read_noise_e = 155.0\n", "noise_doubled": "read_noise_e = 155.1\n"}, 1),
])
def test_doubling_without_a_figure_fails(monkeypatch, tmp_path, figures, returncode):
    fake_signoff(monkeypatch, tmp_path, figures, returncode)
    assert doubling.main(["--corner", "tt", "--record", str(tmp_path / "record.md")]) == 1


# ROW NOISE
def test_read_transfer_is_complex(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("frequency transfer_re transfer_im\n1e3 0.5 -0.25\n2e3 1 0\n")
    frequency, transfer = noise.read_transfer(path)
    assert list(frequency) == [1e3, 2e3]
    assert transfer[0] == pytest.approx(0.5 - 0.25j)


def test_read_transfer_rejects_missing_or_garbled(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("frequency transfer_re\n1e3 0.5\n2e3 1\n")
    with pytest.raises(MeasureError, match="no column transfer_im"):
        noise.read_transfer(path)
    with pytest.raises(MeasureError):
        noise.read_transfer(CASES / "wave_garbled.txt")
    with pytest.raises(MeasureError):
        noise.read_transfer(tmp_path / "absent.txt")


def test_row_control_turns_each_source_on_and_off():
    lines = noise.row_control("signal_sample", noise.HOLD_SIGNAL).splitlines()
    assert lines[0] == "alter ibl ac = 0"
    for source in ["vref_src", "vbot_src", "vdd", "vgnd", "iibias"]:
        on, off = lines.index(f"alter {source} ac = 1"), lines.index(f"alter {source} ac = 0")
        assert on < off
        assert any(line.startswith("ac lin 10001 1000 1e+08") for line in lines[on:off])
    assert "let transfer_re = real(v(xcds.top_s) - v(xcds.bottom_s))" in lines
    with pytest.raises(MeasureError, match="no row run"):
        noise.row_control("transfer", noise.HOLD_SIGNAL)


ROW_STUB = """* ROW STUB
* The bottom plates of both samples sit on vbot behind 1 kOhm and 1 nF, the top plates on
* vss, and vo is half of vdd. Nothing else reaches a sample.
vvss vss 0 0
rbot vbot_src vbot 1k
cbot vbot 0 1n
vbot_src vbot_src 0 0.55
vref_src vref 0 0.55
rref vref 0 1k
vdd vdd 0 1.8
rtop vdd vo 1k
rbottom vo 0 1k
vgnd agnd 0 0
rgnd agnd 0 1k
iibias ibias 0 10u
ribias ibias 0 1k
vbottom_r xcds.bottom_r vbot 0
vbottom_s xcds.bottom_s vbot 0
vtop_r xcds.top_r 0 0
vtop_s xcds.top_s 0 0
rservo bl 0 1k
ibl bl 0 dc {ibl_start} ac 1
ipd pd 0 dc 0 ac 1
rpd pd 0 1k
"""

# The signal sample taken from the array ground to the bias pin, flat: 1 V/V from vgnd and
# 1 kOhm from iibias. The reset sample sees nothing.
FLAT_STUB = (ROW_STUB.replace("vbottom_s xcds.bottom_s vbot 0", "vbottom_s xcds.bottom_s ibias 0")
             .replace("vtop_s xcds.top_s 0 0", "vtop_s xcds.top_s agnd 0")
             .replace("vbottom_r xcds.bottom_r vbot 0", "vbottom_r xcds.bottom_r 0 0"))


def stub_phase_run(tmp_path, stray="", stub=ROW_STUB):
    (tmp_path / ".spiceinit").write_text(noise.SPICEINIT)
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "stub.spice").write_text(stub + stray)

    def run(phase, name, params, head, body):
        deck = noise.write_deck(tmp_path, name, noise.wrapper(
            name, tmp_path / "header.spice", tmp_path / "stub.spice", [], params,
            noise.CONTROL.format(head=head, body=body)))
        return noise.run_ngspice(tmp_path, deck)
    return run


def stub_samples(tmp_path):
    samples = {}
    for phase in ("reset_sample", "signal_sample"):
        log = tmp_path / f"{phase}_noise.log"
        log.write_text("servo_current = 1e-12\n")
        samples[phase] = (0.9, log)
    return samples


def test_row_noise_of_a_shared_rc(tmp_path):
    gain = 10e-6
    figures = noise.row_noise(tmp_path, stub_phase_run(tmp_path), 1e10, gain, stub_samples(tmp_path))

    # vbot reaches both samples through the same pole, so their difference is
    # 2 (1 - cos(2 pi f dt)) S over the pole
    f = np.linspace(*noise.ROW_BAND_HZ, 2_000_001)
    weight = 2 * (1 - np.cos(2 * math.pi * f * noise.SAMPLE_DELAY)) / (1 + (2 * math.pi * f * 1e-6) ** 2)
    expected = math.sqrt(np.trapezoid(weight, f) * (20e-9) ** 2) / gain
    assert figures["row_noise_vbot_e"] == pytest.approx(expected, rel=1e-3)
    assert figures["row_noise_vref_e"] == 0 and figures["row_noise_vdd_e"] == 0
    assert figures["ground_e_per_nv"] == 0
    assert figures["row_noise_ground_e"] == 0 and figures["row_noise_bias_e"] == 0
    assert figures["noise_bias_e"] == 0
    assert figures["row_noise_e"] == pytest.approx(expected, rel=1e-3)
    for name in ("reset_10khz", "reset_1mhz", "signal_10khz", "signal_1mhz"):
        assert figures[f"vo_per_vdd_{name}_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_row_noise_fails_on_a_stray_ac_input(tmp_path):
    run = stub_phase_run(tmp_path, stray="istray 0 vbot dc 0 ac 1u\n")
    with pytest.raises(MeasureError, match="other than the row sources"):
        noise.row_noise(tmp_path, run, 1e10, 10e-6, stub_samples(tmp_path))


def test_row_noise_checks_the_bias_point(tmp_path):
    samples = stub_samples(tmp_path)
    samples["signal_sample"] = (0.95, samples["signal_sample"][1])
    with pytest.raises(MeasureError, match="mV apart"):
        noise.row_noise(tmp_path, stub_phase_run(tmp_path), 1e10, 10e-6, samples)


# GROUND AND BIAS PIN
BAND_ROOT_HZ = math.sqrt(noise.ROW_BAND_HZ[1] - noise.ROW_BAND_HZ[0])


def test_ground_and_bias_pin_of_a_flat_transfer(tmp_path):
    gain = 10e-6
    run = stub_phase_run(tmp_path, stub=FLAT_STUB)
    figures = noise.row_noise(tmp_path, run, 1e10, gain, stub_samples(tmp_path))

    # 20 nV/rtHz at 1 V/V, and 1 pA/rtHz through 1 kOhm, over the band
    ground = 20e-9 * BAND_ROOT_HZ / gain
    bias = 1e3 * 1e-12 * BAND_ROOT_HZ / gain
    assert figures["row_noise_ground_e"] == pytest.approx(ground, rel=1e-4)
    assert figures["ground_e_per_nv"] == pytest.approx(ground / 20, rel=1e-4)
    assert figures["row_noise_bias_e"] == pytest.approx(bias, rel=1e-4)
    assert figures["noise_bias_e"] == pytest.approx(bias, rel=1e-4)
    assert figures["row_noise_vbot_e"] == 0
    assert figures["row_noise_e"] == pytest.approx(math.hypot(ground, bias), rel=1e-4)


def test_bias_pin_alone_for_a_run_without_the_row(tmp_path):
    gain = 10e-6
    figures = noise.bias_noise(tmp_path, stub_phase_run(tmp_path, stub=FLAT_STUB), 1e10, gain,
                               stub_samples(tmp_path))
    assert figures == {"noise_bias_e": pytest.approx(1e-9 * BAND_ROOT_HZ / gain, rel=1e-4)}

    # only the pin is turned on, so the ground's 20 nV/rtHz at 1 V/V stays out
    control = (tmp_path / "signal_sample_bias.sp").read_text()
    assert "alter iibias ac = 1" in control
    assert not [source for source in ("vgnd", "vdd", "vref_src", "vbot_src")
                if f"alter {source} ac = 1" in control]


def test_bias_pin_without_its_source_fails(tmp_path):
    stub = FLAT_STUB.replace("iibias ibias 0 10u\n", "")
    with pytest.raises(MeasureError, match="iibias"):
        noise.bias_noise(tmp_path, stub_phase_run(tmp_path, stub=stub), 1e10, 10e-6,
                         stub_samples(tmp_path))


def test_bias_pin_with_a_transfer_file_missing_fails(tmp_path):
    real = stub_phase_run(tmp_path, stub=FLAT_STUB)

    def run(phase, name, params, head, body):
        log = real(phase, name, params, head, body)
        (tmp_path / f"{phase}_bias.txt").unlink()
        return log
    with pytest.raises(MeasureError, match="reset_sample_bias.txt"):
        noise.bias_noise(tmp_path, run, 1e10, 10e-6, stub_samples(tmp_path))


def test_transfer_sources_without_the_row_are_the_bias_pin():
    assert noise.transfer_sources(row=False) == {"bias": "iibias"}
    assert noise.transfer_sources() == {"vref": "vref_src", "vbot": "vbot_src", "vdd": "vdd",
                                        "ground": "vgnd", "bias": "iibias"}
