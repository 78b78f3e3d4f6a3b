import os

import pytest

from glowread.offset import DecisionError, OffsetRangeError, PipedNgspice, bisect_offset, parse_figures


class Amplifier:
    def __init__(self, offset_mv):
        self.offset_mv = offset_mv
        self.calls = []

    def __call__(self, dv_mv):
        self.calls.append(dv_mv)
        return dv_mv > self.offset_mv


@pytest.mark.parametrize("offset_mv", [3.7, -12.3, 0.0])
def test_finds_threshold(offset_mv):
    amplifier = Amplifier(offset_mv)
    found = bisect_offset(amplifier, -50.0, 50.0, 12)
    assert abs(found - offset_mv) <= 100.0 / 2**12 / 2
    assert len(amplifier.calls) == 14
    assert amplifier.calls[:3] == [-50.0, 50.0, 0.0]


def test_step_count_sets_resolution():
    coarse = bisect_offset(Amplifier(3.7), 0.0, 16.0, 2)
    assert coarse == 2.0
    assert bisect_offset(Amplifier(3.7), 0.0, 16.0, 4) == 3.5


@pytest.mark.parametrize("offset_mv, message", [(-60.0, "below"), (60.0, "above")])
def test_threshold_outside_range(offset_mv, message):
    with pytest.raises(OffsetRangeError, match=message):
        bisect_offset(Amplifier(offset_mv), -50.0, 50.0, 10)


def test_inverted_decision_is_caught():
    with pytest.raises(OffsetRangeError):
        bisect_offset(lambda dv_mv: dv_mv < 3.7, -50.0, 50.0, 10)


def test_bad_arguments():
    with pytest.raises(ValueError):
        bisect_offset(Amplifier(0.0), 5.0, -5.0, 10)
    with pytest.raises(ValueError):
        bisect_offset(Amplifier(0.0), -5.0, 5.0, 0)


NGSPICE_OUTPUT = """
Circuit: * sense amplifier offset
tsense              =  1.234500e-09 targ=  6.234500e-09 trig=  5.000000e-09
vout = 1.198000e+00
errors = 3
 note: this line = ignored
errors = 4
"""


def test_parse_figures():
    figures = parse_figures(NGSPICE_OUTPUT, ["tsense", "vout", "errors"])
    assert figures == {"tsense": 1.2345e-9, "vout": 1.198, "errors": 4.0}


def test_parse_figures_missing_or_garbled():
    with pytest.raises(ValueError, match="access_ns is missing"):
        parse_figures(NGSPICE_OUTPUT, ["access_ns"])
    with pytest.raises(ValueError, match="split_min_mv"):
        parse_figures("split_min_mv = failed\n", ["split_min_mv"])
    with pytest.raises(ValueError, match="vout"):
        parse_figures("vout = 1.1\nvout = nan\n", ["vout"])
    assert parse_figures("split_min_mv = failed\n") == {}


# A stand-in for ngspice in pipe mode: it echoes, prints a figure for "tran", an error
# for "fail" and stops at "crash" or "quit".
FAKE_NGSPICE = """\
#!/usr/bin/env python3
import sys
print("Circuit: fake", flush=True)
for line in sys.stdin:
    command = line.strip()
    print(f"ngspice 1 -> {command}", flush=True)
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "tran":
        print("outl_v = 1.2", flush=True)
    elif command == "fail":
        print("Error: no such vector", flush=True)
    elif command in ("crash", "quit"):
        sys.exit(0)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")
    return tmp_path


def test_piped_ngspice_runs_commands_in_one_process(fake_ngspice):
    with PipedNgspice(fake_ngspice, "search", "* deck\n.end\n") as simulator:
        assert simulator.figures(["tran"], ["outl_v"], "first") == {"outl_v": 1.2}
        assert simulator.figures(["tran"], ["outl_v"], "second") == {"outl_v": 1.2}
    assert (fake_ngspice / "search.sp").read_text() == "* deck\n.end\n"
    assert "outl_v = 1.2" in (fake_ngspice / "search.log").read_text()


def test_piped_ngspice_reports_errors_and_a_stopped_ngspice(fake_ngspice):
    with PipedNgspice(fake_ngspice, "search", "* deck\n.end\n") as simulator:
        with pytest.raises(DecisionError, match="at 1 mV: Error: no such vector"):
            simulator.figures(["fail"], ["outl_v"], "at 1 mV")
        with pytest.raises(DecisionError, match="outl_v is missing"):
            simulator.figures([], ["outl_v"], "at 2 mV")
        with pytest.raises(DecisionError, match="ngspice stopped at 3 mV"):
            simulator.figures(["crash"], ["outl_v"], "at 3 mV")
