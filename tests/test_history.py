import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "history.py"
spec = importlib.util.spec_from_file_location("history", SCRIPT)
history = importlib.util.module_from_spec(spec)
spec.loader.exec_module(history)


def deck(previous_mv, vd_mv):
    return history.DECK.format(header="h.spice", netlist="n.spice", stdcells="s.spice", sa="xsa_",
                               previous_mv=f"{previous_mv:g}", vd_mv=f"{vd_mv:.6f}")


def test_deck_fires_twice_with_the_test_input_between():
    text = deck(100, -3.5)
    assert ".param vh=100m" in text
    assert ".param vd=-3.500000m" in text
    sae = next(line for line in text.splitlines() if line.startswith("vsae"))
    assert sae.count("{vdd}") == 3


def test_both_signs_of_the_previous_input():
    assert ".param vh=-100m" in deck(-100, 0)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert history.main() == 2
    assert "not set" in capsys.readouterr().err
