import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "history.py"
spec = importlib.util.spec_from_file_location("history", SCRIPT)
history = importlib.util.module_from_spec(spec)
spec.loader.exec_module(history)


def deck(name, vd_mv):
    return history.deck_text(history.CASES[name], "h.spice", "n.spice", "s.spice", "xsa_", vd_mv)


def line(text, start):
    return next(each for each in text.splitlines() if each.startswith(start))


def test_deck_fires_twice_with_the_test_input_between():
    text = deck("after_one", -3.5)
    assert ".param vh=100m" in text
    assert ".param vd=-3.500000m" in text
    assert line(text, "vsae").count("{vdd}") == 3
    assert "{vcm + vh/2}" in line(text, "vpos") and "{vcm - vh/2}" in line(text, "vneg")


def test_both_signs_of_the_previous_input():
    text = deck("after_zero", 0)
    assert "{vcm - vh/2}" in line(text, "vpos") and "{vcm + vh/2}" in line(text, "vneg")


def test_a_write_pulls_one_bitline_low_while_sae_stays_low():
    for name, pulled, held in (("after_write_one", "vneg", "vpos"), ("after_write_zero", "vpos", "vneg")):
        text = deck(name, 2.0)
        assert line(text, "vsae").count("{vdd}") == 1
        assert " 1.1n 0 4n 0 " in line(text, pulled)
        assert " 0 " not in line(text, held).split("pwl(0 ", 1)[1]
        assert line(text, "vpos").endswith("{vcm + vd/2})") and line(text, "vneg").endswith("{vcm - vd/2})")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert history.main() == 2
    assert "not set" in capsys.readouterr().err
