import pytest

from lepca import noise
from lepca.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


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


def test_phase_levels_of_the_signal_sample():
    text = noise.levels("signal_sample")
    assert "vacc acc 0 -0.5" in text
    assert "vacc acc 0 {vdd}" in noise.levels("transfer")
    assert "vrst rst 0 0" in text
    assert "vshs shs 0 {vdd}" in text
    assert "vshr shr 0 0" in text


def test_reset_sample_keeps_the_pixel_off():
    assert "vacc acc 0 -0.5" in noise.levels("reset_sample")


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
