import pytest

from lepca import crossings, tolerance


def settings(line):
    return [line[k + 1] for k, word in enumerate(line) if word == "--at"]


def test_every_bench_runs_at_both_ends_of_the_tolerance(tmp_path):
    lines = tolerance.commands(tmp_path, 2)
    benches = [line[3] for line in lines]
    assert set(benches) == set(tolerance.BENCHES)
    for line in lines:
        assert line[2] == "signoff/lepca.toml"
        assert "i_bias=9u,11u" in settings(line)
        assert "--schematic" not in line
        assert line[line.index("--samples") + 1] == "0"
    plain = [line for line in lines if len(settings(line)) == 1]
    assert len(plain) == len(tolerance.BENCHES)
    for line in plain:
        assert line[line.index("--corner") + 1] == "tt,ss_cold,ss_hot,ff_cold,ss_cold_lowcap"


def test_row_variants_keep_their_temperature_and_supply(tmp_path):
    lines = tolerance.commands(tmp_path, 1)
    readout = [line for line in lines if line[3] == "readout" and len(settings(line)) > 1]
    assert len(readout) == 1
    assert settings(readout[0]) == ["temp=85", "vdd=1.62", "i_bias=9u,11u"]
    assert readout[0][readout[0].index("--corner") + 1] == "ff_cold"
    outs = [line[line.index("--out") + 1] for line in lines]
    assert len(set(outs)) == len(outs)


def test_only_the_benches_asked_for(tmp_path):
    lines = tolerance.commands(tmp_path, 1, ["bias"])
    assert [line[3] for line in lines] == ["bias"]


def test_bad_core_count_and_unknown_bench_fail():
    with pytest.raises(SystemExit):
        tolerance.main(["--record", "build/x.md", "--cores", "0"])
    with pytest.raises(SystemExit):
        tolerance.main(["--record", "build/x.md", "--bench", "crosstalk"])


def test_record_keeps_failures_and_names_what_was_left_out(tmp_path, monkeypatch):
    class Done:
        returncode = 1
        stdout = "row settling, missed: 412 ns (at most 400) at ss_hot i_bias=9u\n"
        stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda line, **kwargs: Done())
    path = tmp_path / "bias_tolerance.md"
    assert tolerance.main(["--record", str(path), "--bench", "readout"]) == 1
    text = path.read_text()
    assert "missed: 412 ns" in text and "(exit status 1)" in text
    assert "--at i_bias=9u,11u" in text
    assert "noise and model" in text and "crosstalk" in text


def test_missing_signoff_fails(tmp_path, monkeypatch):
    def absent(line, **kwargs):
        raise FileNotFoundError("signoff")

    monkeypatch.setattr(crossings.subprocess, "run", absent)
    assert tolerance.main(["--record", str(tmp_path / "r.md"), "--bench", "bias"]) == 2
    assert not (tmp_path / "r.md").exists()
