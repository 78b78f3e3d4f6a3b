"""Wave file reader against a real ngspice wrdata file and broken copies of it."""

from pathlib import Path

import numpy as np
import pytest

from glowread.waves import WaveError, read_waves, write_waves

# An RC ladder in subcircuit xtop driven by a 0 to 1.2 V pulse (5 ns to 10 ns), written by
# ngspice wrdata with wr_singlescale and wr_vecnames.
REAL = Path(__file__).parent / "cases" / "rc_subckt.txt"


def broken_copy(tmp_path, edit):
    lines = REAL.read_text().splitlines()
    path = tmp_path / "broken.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_real_file_by_any_spelling():
    waves = read_waves(REAL, ["v(clk)", "v(xtop.mid)", "v(out)"])
    assert len(waves.time) == 78
    assert np.all(np.diff(waves.time) > 0)
    assert waves.time[-1] == pytest.approx(12e-9)
    for name in ["v(xtop.mid)", "xtop.mid", "V(XTOP.MID)", " v( xtop.mid ) "]:
        assert waves[name] is waves["xtop.mid"]
    assert waves["clk"].max() == pytest.approx(1.2)
    assert waves["out"][0] == 0
    assert 0.5 < waves["out"].max() < waves["xtop.mid"].max() < 1.2


def test_round_trip(tmp_path):
    time = np.array([0.0, 1e-9, 2.5e-9])
    path = tmp_path / "waves.txt"
    write_waves(path, time, {"v(a)": [0.0, -0.6, 1.2], "v(xtop.b)": [1.2, 1.2, 0.0]})
    waves = read_waves(path, ["a", "xtop.b"])
    assert np.array_equal(waves.time, time)
    assert list(waves["v(a)"]) == [0.0, -0.6, 1.2]


def test_missing_vector():
    with pytest.raises(WaveError, match="sae"):
        read_waves(REAL, ["v(clk)", "v(xtop.sae)"])
    waves = read_waves(REAL)
    with pytest.raises(WaveError, match="dout0"):
        waves["v(dout0)"]


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_waves(tmp_path / "absent.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "empty"),
    (lambda lines: ["", "   "], "empty"),
    (lambda lines: lines[:1], "no data"),
    (lambda lines: ["index"] + lines[1:], "header"),
    (lambda lines: lines[:10] + [lines[10].rsplit(None, 1)[0]] + lines[11:], "columns"),
    (lambda lines: lines[:10] + [lines[10] + " 0.5"] + lines[11:], "columns"),
    (lambda lines: lines[:10] + [lines[10].replace("e", "x", 1)] + lines[11:], "not a number"),
    (lambda lines: lines[:10] + [lines[10].replace(lines[10].split()[1], "nan")] + lines[11:], "non-finite"),
    (lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:], "does not increase"),
    (lambda lines: lines[:10] + [lines[10], lines[10]] + lines[11:], "does not increase"),
    (lambda lines: lines[:40], None),
])
def test_broken_files(tmp_path, edit, message):
    path = broken_copy(tmp_path, edit)
    if message is None:
        assert len(read_waves(path).time) == 39
        return
    with pytest.raises(WaveError, match=message):
        read_waves(path)
