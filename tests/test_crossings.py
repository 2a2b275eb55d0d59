import pytest

from lepca import crossings


def test_command_names_every_corner_once():
    line = crossings.command(["readout"], ["ff_hot_lv", "ss_cold_hv"], "build/x", 3, False)
    assert line[:4] == ["signoff", "sim", crossings.CONFIG, "readout"]
    assert line[line.index("--corner") + 1] == "ff_hot_lv,ss_cold_hv"
    assert line[line.index("-j") + 1] == "3"
    assert line[line.index("--samples") + 1] == "0"
    assert "--schematic" not in line
    assert "--schematic" in crossings.command(["readout"], ["ff_hot_lv"], "build/x", 1, True)


def test_kept_drops_only_blank_lines():
    output = "readout tt: a=1\n\n  \nrow settling, missed on the schematic: 460 ns\nNot a sign-off.\n"
    assert crossings.kept(output) == ["readout tt: a=1",
                                      "row settling, missed on the schematic: 460 ns",
                                      "Not a sign-off."]


def test_unknown_corner_and_bad_core_count_fail():
    with pytest.raises(SystemExit):
        crossings.main(["--record", "build/x.md", "--corner", "nokit_corner"])
    with pytest.raises(SystemExit):
        crossings.main(["--record", "build/x.md", "--cores", "0"])


def test_record_lists_corners_and_exit_status(tmp_path):
    path = tmp_path / "runs" / "crossings.md"
    crossings.record(path, [(["signoff", "sim", "x"], 1, ["error: readout failed"])])
    text = path.read_text()
    assert "ff_hot_lv" in text and "$ signoff sim x" in text
    assert "error: readout failed" in text and "(exit status 1)" in text


def test_core_block_bench_runs_on_the_schematic(tmp_path, monkeypatch):
    lines = []

    class Done:
        returncode = 0
        stdout = "ok\n"
        stderr = ""

    def fake_run(line, **kwargs):
        lines.append(line)
        return Done()

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    status = crossings.main(["--record", str(tmp_path / "c.md"), "--bench", "core_dc",
                             "--bench", "readout"])
    assert status == 0
    assert "--schematic" in lines[0] and lines[0][3] == "core_dc"
    assert "--schematic" not in lines[1] and lines[1][3] == "readout"
