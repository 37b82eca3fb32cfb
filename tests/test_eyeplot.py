# ============================================================================
# test_eyeplot.py  Eye diagram plots from small wrdata tables
# ============================================================================

import subprocess

import pytest

from odrac.bench import eyeplot, pattern
from odrac.bench.setting import BenchError

PERIOD = 1e-9
VDD = 1.2
BITS = 262
RAMP = 0.3
SIGNATURE = b"\x89PNG\r\n\x1a\n"
NAMES = ["v(data)", "v(far)", "v(vm)", "v(y)"]


def levels():
    bits = pattern.prbs7(pattern.LENGTH * pattern.PASSES)
    return bits + [bits[-1]] * (BITS - len(bits))


def write_waves(path, names=NAMES):
    """PRBS7 from bit 0, each bit ramping over RAMP of its period; the line crosses at half the ramp."""
    rows = []
    previous = None
    for index, level in enumerate(levels()):
        for share, value in ((0.0, level if previous is None else previous), (RAMP, level)):
            columns = {"v(data)": VDD * value, "v(far)": 0.6 + 0.1 * (2 * value - 1),
                       "v(vm)": 0.6, "v(y)": VDD * value}
            rows.append(" ".join(f"{number:.8e}" for number in
                                 [(index + share) * PERIOD, *(columns[name] for name in names)]))
        previous = level
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(rows) + "\n")
    return path


def size(path):
    result = subprocess.run(["magick", "identify", "-format", "%w %h", str(path)],
                            capture_output=True, text=True, check=True)
    return tuple(int(field) for field in result.stdout.split())


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def test_writes_png_same_bytes_twice(tmp_path):
    source = write_waves(tmp_path / "waves.txt")
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    for out in (first, second):
        assert eyeplot.main([str(source), str(out), "--rate", "1.0", "--first", "0", "--vdd", "1.2",
                             "--title", "it's 100% an eye"]) == 0
    assert first.read_bytes().startswith(SIGNATURE)
    assert size(first) == (eyeplot.WIDTH, eyeplot.HEIGHT)
    assert first.read_bytes() == second.read_bytes()


def test_window_opens_on_crossing(tmp_path):
    table = eyeplot.load(write_waves(tmp_path / "waves.txt"))
    shift = eyeplot.latency(table, eyeplot.line_table(table), 0, PERIOD)
    assert shift == pytest.approx(RAMP / 2 * PERIOD, abs=1e-15)


def test_window_past_run_fails(tmp_path):
    table = eyeplot.load(write_waves(tmp_path / "waves.txt"))
    last = (BITS - 1 + RAMP) * PERIOD - (pattern.measured(0)[-1] + 2) * PERIOD
    traces = eyeplot.folded(table, "v(y)", 0, PERIOD, last - 1e-12, 1.0)
    assert len(traces) == pattern.LENGTH
    with pytest.raises(BenchError, match="outside the run"):
        eyeplot.folded(table, "v(y)", 0, PERIOD, last + 1e-12, 1.0)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_waves_fail(tmp_path, capsys):
    out = tmp_path / "eye.png"
    assert eyeplot.main([str(tmp_path / "none.txt"), str(out), "--rate", "1.0", "--first", "0",
                         "--vdd", "1.2"]) == 1
    assert "none.txt" in capsys.readouterr().err
    assert not out.exists()


def test_missing_output_vector_fails(tmp_path):
    source = write_waves(tmp_path / "waves.txt", ["v(data)", "v(far)", "v(vm)"])
    with pytest.raises(BenchError, match=r"no v\(y\)"):
        eyeplot.plot(source, tmp_path / "eye.png", 1.0, 0, VDD)


def test_garbled_row_fails(tmp_path):
    source = write_waves(tmp_path / "waves.txt")
    lines = source.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    source.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not a row of numbers"):
        eyeplot.plot(source, tmp_path / "eye.png", 1.0, 0, VDD)


@pytest.mark.parametrize("rate, first, vdd", [(0.0, 0, VDD), (1.0, -1, VDD), (1.0, 0, 0.0)])
def test_bad_option_fails(tmp_path, rate, first, vdd):
    source = write_waves(tmp_path / "waves.txt")
    with pytest.raises(BenchError):
        eyeplot.plot(source, tmp_path / "eye.png", rate, first, vdd)


def test_missing_magick_fails(tmp_path, monkeypatch):
    source = write_waves(tmp_path / "waves.txt")
    monkeypatch.setattr(eyeplot, "MAGICK", "odrac-no-such-magick")
    with pytest.raises(BenchError, match="odrac-no-such-magick"):
        eyeplot.plot(source, tmp_path / "eye.png", 1.0, 0, VDD)


def test_magick_error_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with"):
        eyeplot.render("viewbox 0 0 10 10\nnonsense 1,2\n", tmp_path / "eye.png")
