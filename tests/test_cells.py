"""The replica cell and the read-SNM half cell use exactly the bitcell's devices."""

from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def devices(path, subckt=None):
    """(model, w, l) of each sg13 device in a file, or in one subcircuit of it."""
    found = []
    inside = subckt is None
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = subckt is None or fields[1] == subckt
            continue
        if fields[0].lower() == ".ends":
            inside = subckt is None
            continue
        models = [field for field in fields if field.startswith("sg13_")]
        if inside and fields[0].lower().startswith("x") and models:
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            found.append((models[0], params["w"], params["l"]))
    return found


def test_replica_devices_equal_bitcell():
    bitcell = devices("spice/bitcell.spice", "bitcell")
    replica = devices("spice/replica_cell.spice", "replica_cell")
    assert len(bitcell) == 6
    assert Counter(replica) == Counter(bitcell)


def test_snm_half_cell_is_half_the_bitcell():
    bitcell = Counter(devices("spice/bitcell.spice", "bitcell"))
    half = Counter(devices("benches/snm.sp"))
    assert sum(half.values()) == 3
    assert half + half == bitcell


def test_device_parser_sees_a_changed_size(tmp_path):
    text = (ROOT / "spice/replica_cell.spice").read_text().replace("w=0.15u l=0.9u", "w=0.2u l=0.9u", 1)
    changed = tmp_path / "replica_cell.spice"
    changed.write_text(text)
    with pytest.raises(AssertionError):
        assert Counter(devices(changed, "replica_cell")) == Counter(devices("spice/bitcell.spice", "bitcell"))
