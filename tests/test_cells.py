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


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def instances(path, subckt):
    """{instance name: fields} of one subcircuit."""
    found = {}
    inside = False
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == subckt
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("x"):
            found[fields[0]] = fields
    return found


def sense_inputs(path):
    """Sizes of the devices whose gate is BL or BLB in the sense amplifier, by gate."""
    return {fields[2]: dict(field.split("=", 1) for field in fields if "=" in field)
            for fields in instances(path, "sense_amp").values() if fields[2] in ("BL", "BLB")}


def check_sense_inputs(path):
    inputs = sense_inputs(path)
    assert sorted(inputs) == ["BL", "BLB"]
    for params in inputs.values():
        assert "m" not in params
        assert microns(params["w"]) * microns(params["l"]) >= 1.6


def test_sense_inputs_are_separate_and_large():
    check_sense_inputs("spice/sense_amp.spice")


def test_sense_input_check_sees_a_small_device(tmp_path):
    text = (ROOT / "spice/sense_amp.spice").read_text()
    params = sense_inputs("spice/sense_amp.spice")["BL"]
    small = tmp_path / "sense_amp.spice"
    small.write_text(text.replace(f"w={params['w']} l={params['l']}", "w=1u l=0.13u", 1))
    with pytest.raises(AssertionError):
        check_sense_inputs(small)


def test_no_multiplier_on_own_subcircuits():
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower().startswith("x"):
                assert not any(field.lower().startswith("m=") for field in fields), f"{path.name}: {line}"


def test_cell_ratio_at_least_two():
    sizes = {fields[0]: dict(field.split("=", 1) for field in fields if "=" in field)
             for fields in instances("spice/bitcell.spice", "bitcell").values()}
    down, access = sizes["xdown"], sizes["xaccess"]
    ratio = (microns(down["w"]) / microns(down["l"])) / (microns(access["w"]) / microns(access["l"]))
    assert ratio >= 2


BITLINE_CAPACITOR_FILES = ["spice/glowread.spice", "benches/model.py", "benches/history.py", "benches/bias.sp",
                           "benches/offset.py", "benches/core_read.sp"]


def bitline_capacitors(path):
    """Sizes of the cap_cmim instances named xcbl* in a file."""
    return {" ".join(field for field in line.split() if field[:2] in ("w=", "l="))
            for line in (ROOT / path).read_text().splitlines()
            if line.split()[:1] and line.split()[0].startswith("xcbl") and "cap_cmim" in line}


@pytest.mark.parametrize("path", BITLINE_CAPACITOR_FILES)
def test_bitline_capacitors_match_the_column(path):
    # Column 15 and the block benches' bitlines must carry the column's own MIM capacitors.
    column = bitline_capacitors("spice/column.spice")
    assert len(column) == 1
    assert bitline_capacitors(path) == column


def test_wired_sense_amp_has_the_drawn_devices():
    plain = devices(ROOT / "spice/sense_amp.spice", "sense_amp")
    wired = devices(ROOT / "spice/sense_amp_wired.spice", "sense_amp_wired")
    assert wired == plain


def test_wired_sense_amp_refuses_a_missing_net():
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen", ROOT / "scripts/gen_sense_amp_wired.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    text = (ROOT / "spice/sense_amp.spice").read_text().replace(" rq ", " rx ")
    with pytest.raises(ValueError, match="rq"):
        gen.wired(text)
