import math
import sys
from pathlib import Path

import numpy as np
import pytest

from glowread import blocks
from glowread.blocks import MeasureError, NetlistError, TableError, device_sizes
from glowread.offset import parse_figures
from glowread.waves import WaveError, read_waves, write_waves

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.2
EXTRACTED = blocks.CoreNames(extracted=True)


def edge(time, at, low, high, width=50e-12):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


# ngspice output

def test_table_known_columns():
    table = blocks.read_table(CASES / "model_bench_cell.txt", ["v-sweep", "I(VBL)"])
    assert len(table["v-sweep"]) == 10
    assert table["i(vbl)"][0] == pytest.approx(-19.7e-6)


@pytest.mark.parametrize("text, message", [
    ("v-sweep i(vbl)\n1.2 -2e-5\n1.1 nonsense\n", "not a number"),
    ("v-sweep i(vbl)\n1.2 -2e-5\n1.1\n", "columns"),
    ("v-sweep i(vbl)\n", "no data"),
    ("v-sweep i(vbl)\n1.2 nan\n", "non-finite"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        blocks.read_table(path)


def test_missing_table_or_column_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        blocks.read_table(tmp_path / "absent.txt")
    with pytest.raises(TableError, match="missing columns v\\(xcell.qb\\)"):
        blocks.read_table(CASES / "model_bench_cell.txt", ["v(xcell.qb)"])


@pytest.mark.parametrize("line", [
    "Error: measure  tsae  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "doAnalyses: Too many iterations without convergence",
    "run simulation(s) aborted",
])
def test_log_with_error_fails(line):
    with pytest.raises(MeasureError, match="ngspice reports"):
        blocks.check_log(f"Circuit: x\n{line}\nvdd_check = 1.2\n", "timer")


def test_stop_at_breakpoint_passes():
    log = ("Circuit: x\n11: condition met: stop  when v(xcore.xsa_outr) < 0.1\n"
           "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n"
           "vdd_check = 1.2\n")
    blocks.check_log(log, "slice")


def test_stop_with_pause_message_passes():
    log = ("Circuit: x\n11: condition met: stop  when v(xcore.xsa_outr) < 0.1\n"
           "doAnalyses: pause requested\n\nrun simulation interrupted\nvdd_check = 1.2\n")
    blocks.check_log(log, "slice")


def test_breakpoint_does_not_excuse_a_later_failure():
    log = ("Circuit: x\n11: condition met: stop  when v(xcore.xsa_outr) < 0.1\n"
           "doAnalyses: Too many iterations without convergence\nvdd_check = 1.2\n"
           "doAnalyses: Too many iterations without convergence\n")
    with pytest.raises(MeasureError, match="ngspice reports"):
        blocks.check_log(log, "slice")


def test_clean_log_passes():
    blocks.check_log((CASES / "model_bench_point.log").read_text(), "point")


def test_point_override_is_checked():
    figures = parse_figures((CASES / "model_bench_point.log").read_text())
    blocks.check_point(figures, 1.08, -40, "point")
    with pytest.raises(MeasureError, match="vdd_check is 1.08"):
        blocks.check_point(figures, 1.2, -40, "point")
    with pytest.raises(MeasureError, match="temp_check is -40"):
        blocks.check_point(figures, 1.08, 27, "point")
    with pytest.raises(MeasureError, match="temp_check is missing"):
        blocks.check_point({"vdd_check": 1.08}, 1.08, -40, "point")


def test_typical_header():
    header = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=1.08
"""
    typical = blocks.typical_header(header, 1.2, 27)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" in typical
    assert ".lib /kit/models/cornerRES.lib res_typ" in typical
    assert ".lib /kit/models/cornerCAP.lib cap_typ" in typical
    assert "mos_ss" not in typical and "-40" not in typical and "1.08" not in typical
    assert typical.rstrip().splitlines()[-2:] == [".temp 27", ".param vdd=1.2"]
    with pytest.raises(NetlistError, match="cornerMOSlv"):
        blocks.typical_header("* empty\n.temp 27\n", 1.2, 27)


# ramp meters

def test_meters_in_the_extracted_core():
    text = (CASES / "model_bench_core.spice").read_text()
    assert blocks.core_names(text) == EXTRACTED
    metered = blocks.meter_ramps(text).splitlines()

    # the source listed the ramp as its drain, the sink as its source terminal
    sink = metered[metered.index("vrampdn xtimer_dn_rampdn xtimer_dn 0") - 1]
    assert sink.startswith("X1 xtimer_dn_rampdn xtimer_ng VSS VSS sg13_lv_nmos")
    assert metered[metered.index("vrampup xtimer_up_rampup xtimer_up 0") - 1].startswith(
        "X3 VDD xtimer_rbl xtimer_up_rampup VDD sg13_lv_pmos")
    # the other subckt, the diode, the feed and the reset device are untouched
    assert "X0 xtimer_up xtimer_rbl VDD VDD sg13_lv_pmos w=1u l=0.16u" in metered
    assert any(line.startswith("X5 xtimer_up xtimer_rwlb VSS VSS sg13_lv_nmos") for line in metered)
    assert "Cw0 xtimer_up VSS 2.5e-15" in metered
    assert sum("rampup" in line for line in metered) == 2 and sum("rampdn" in line for line in metered) == 2


def test_meters_in_the_schematic_timer():
    text = (CASES / "model_bench_timer.spice").read_text()
    names = blocks.core_names(text)
    assert not names.extracted
    assert names.meter_current("vrampup") == "i(v.xcore.xtimer.vrampup)"
    metered = blocks.meter_ramps(text)
    assert "xsrcup up_rampup rbl VDD VDD sg13_lv_pmos w=1u l=0.16u ng=1\nvrampup up_rampup up 0" in metered
    assert "xsinkdn dn_rampdn ng VSS VSS sg13_lv_nmos w=0.4u l=0.3u ng=1\nvrampdn dn_rampdn dn 0" in metered


def test_missing_ramp_device_fails():
    text = (CASES / "model_bench_core.spice").read_text()
    text = text.replace("X3 VDD xtimer_rbl xtimer_up", "X3 VDD xtimer_rbl xtimer_x")
    with pytest.raises(NetlistError, match="gate xtimer_rbl on xtimer_up in subckt core is not found"):
        blocks.meter_ramps(text)


def test_doubled_ramp_device_fails():
    text = (CASES / "model_bench_core.spice").read_text()
    doubled = text.replace("Cw0 xtimer_up", "X9 xtimer_dn xtimer_ng VSS VSS sg13_lv_nmos w=0.4u l=0.3u\nCw0 xtimer_up")
    with pytest.raises(NetlistError, match="gate xtimer_ng on xtimer_dn in subckt core is found 2 times"):
        blocks.meter_ramps(doubled)


def test_netlist_without_core_fails():
    with pytest.raises(NetlistError, match="neither"):
        blocks.core_names("* nothing\n.subckt bitcell BL BLB WL VDD VSS\n.ends bitcell\n")


# 1: cell current

def test_cell_current_known_answer():
    table = blocks.read_table(CASES / "model_bench_cell.txt")
    cell = blocks.cell_current(table, VDD, 0.01, VDD - 0.1)
    assert cell.v_bl == pytest.approx([0.8, 0.9, 1.0, 1.1, 1.2])
    assert cell.i_ua == pytest.approx([19.2, 19.4, 19.6, 19.8, 20.0])
    assert cell.gm_over_i == pytest.approx(math.log(1 / 0.985) / 0.01, rel=1e-6)


def test_cell_current_with_swapped_wordline_levels_fails():
    table = blocks.read_table(CASES / "model_bench_cell.txt")
    table["v(wl)"] = np.where(table["v(wl)"] > 1.195, 1.19, 1.2)
    with pytest.raises(MeasureError, match="does not grow with WL"):
        blocks.cell_current(table, VDD, 0.01, VDD - 0.1)


def test_flipped_cell_fails():
    table = blocks.read_table(CASES / "model_bench_cell.txt")
    table["v(xcell.q)"][3] = 0.7
    with pytest.raises(MeasureError, match="flipped"):
        blocks.cell_current(table, VDD, 0.01, VDD - 0.1)


def test_cell_sweep_at_another_supply_fails():
    table = blocks.read_table(CASES / "model_bench_cell.txt")
    with pytest.raises(MeasureError, match="two equal sweeps"):
        blocks.cell_current(table, 1.08, 0.01, 0.98)


def test_cell_current_of_the_wrong_sign_fails():
    table = blocks.read_table(CASES / "model_bench_cell.txt")
    table["i(vbl)"] = -table["i(vbl)"]
    with pytest.raises(MeasureError, match="does not sink"):
        blocks.cell_current(table, VDD, 0.01, VDD - 0.1)


# 2: bitline capacitance

def write_bitline(path, total_ff=100.0, coupling=0.08):
    """BL moved down by 200 mV from 0.5 to 1.5 ns; BLB follows by a fraction."""
    time = np.linspace(0, 2.3e-9, 2301)
    bl = VDD - 0.2 * np.clip((time - 0.5e-9) / 1e-9, 0, 1)
    blb = VDD - coupling * (VDD - bl)
    slope = np.gradient(bl, time)
    # the charge is set by the change of BL - BLB, as the bench defines C_BL
    current = total_ff * 1e-15 * slope * (1 - coupling)
    write_waves(path, time, {"v(bl)": bl, "v(blb)": blb, "i(vmeter)": current})
    return read_waves(path)


def test_bitline_capacitance_known_answer(tmp_path):
    waves = write_bitline(tmp_path / "bitline.txt", total_ff=100.0, coupling=0.08)
    split, alone = blocks.bitline_capacitance(waves, 0.5e-9, 2.2e-9)
    assert split == pytest.approx(100e-15, rel=0.01)
    assert alone == pytest.approx(92e-15, rel=0.01)


def test_bitline_capacitance_follows_the_charge(tmp_path):
    small, _ = blocks.bitline_capacitance(write_bitline(tmp_path / "a.txt", total_ff=50.0), 0.5e-9, 2.2e-9)
    large, _ = blocks.bitline_capacitance(write_bitline(tmp_path / "b.txt", total_ff=100.0), 0.5e-9, 2.2e-9)
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_bitline_charge_of_the_wrong_sign_fails(tmp_path):
    path = tmp_path / "bitline.txt"
    waves = write_bitline(path)
    write_waves(path, waves.time, {"v(bl)": waves["bl"], "v(blb)": waves["blb"], "i(vmeter)": -waves["i(vmeter)"]})
    with pytest.raises(MeasureError, match="no charge"):
        blocks.bitline_capacitance(read_waves(path), 0.5e-9, 2.2e-9)


def test_bitline_window_outside_the_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not cover"):
        blocks.bitline_capacitance(write_bitline(tmp_path / "bitline.txt"), 0.5e-9, 3e-9)


# 3: timer

def write_timer(path, up_ff=16.0, down_ff=38.0, up_ua=17.0, down_ua=18.0, t_0=50e-12, t_f=370e-12, t_int=200e-12,
                drop=()):
    """Straight ramps released by RWL at 1 ns, which meet at 0.75 VDD."""
    time = np.arange(0, 4e-9, 1e-12)
    release = 1e-9
    up_rate = up_ua * 1e-6 / (up_ff * 1e-15)
    down_rate = down_ua * 1e-6 / (down_ff * 1e-15)
    crossing = release + VDD / (up_rate + down_rate)
    up = np.where(time > release, up_rate * (time - release), 0.0)
    down = np.where(time > release, VDD - down_rate * (time - release), VDD)
    running = (time > release) & (time < crossing + 100e-12)
    sense = crossing + t_f
    common = np.where(time < sense, VDD, VDD - (VDD / 2) * (time - sense) / t_int)
    vectors = {
        "v(wl0)": edge(time, release - t_0, 0, VDD),
        "v(rwl)": edge(time, release, 0, VDD),
        "v(sae)": edge(time, sense, 0, VDD),
        "v(xcore.xtimer_up)": np.minimum(up, VDD),
        "v(xcore.xtimer_dn)": np.maximum(down, 0.0),
        "i(v.xcore.vrampup)": np.where(running, up_ua * 1e-6, 0.0),
        "i(v.xcore.vrampdn)": np.where(running, -down_ua * 1e-6, 0.0),
        "v(xcore.xsa_outl)": common + 0.01,
        "v(xcore.xsa_outr)": common - 0.01,
    }
    for name in drop:
        del vectors[name]
    write_waves(path, time, vectors)
    return read_waves(path), crossing - release


def test_timer_known_answer(tmp_path):
    waves, ramp = write_timer(tmp_path / "timer.txt")
    found = blocks.timer_figures(waves, VDD, EXTRACTED)
    assert found.i_up == pytest.approx(17e-6, rel=0.01)
    assert found.i_dn == pytest.approx(18e-6, rel=0.01)
    assert found.c_up == pytest.approx(16e-15, rel=0.01)
    assert found.c_dn == pytest.approx(38e-15, rel=0.01)
    assert found.v_x == pytest.approx(VDD, rel=0.01)
    assert found.ramp == pytest.approx(ramp, abs=1e-12)
    assert found.t_0 == pytest.approx(50e-12, abs=1e-12)
    assert found.t_f == pytest.approx(370e-12, abs=1e-12)
    assert found.t_int == pytest.approx(200e-12, abs=2e-12)
    # the model's ramp time from these figures is the measured one
    assert found.v_x / (found.i_up / found.c_up + found.i_dn / found.c_dn) == pytest.approx(ramp, rel=0.01)
    assert found.t_w == pytest.approx(50e-12 + ramp + 370e-12, abs=2e-12)


def test_timer_ramps_keep_their_own_figures(tmp_path):
    waves, _ = write_timer(tmp_path / "timer.txt", up_ff=38.0, down_ff=16.0, up_ua=36.0, down_ua=9.0)
    found = blocks.timer_figures(waves, VDD, EXTRACTED)
    assert found.i_up == pytest.approx(36e-6, rel=0.01)
    assert found.i_dn == pytest.approx(9e-6, rel=0.01)
    assert found.c_up == pytest.approx(38e-15, rel=0.01)
    assert found.c_dn == pytest.approx(16e-15, rel=0.01)


def test_timer_without_a_meter_fails(tmp_path):
    waves, _ = write_timer(tmp_path / "timer.txt", drop=("i(v.xcore.vrampdn)",))
    with pytest.raises(WaveError, match="vrampdn"):
        blocks.timer_figures(waves, VDD, EXTRACTED)


def test_timer_with_a_reversed_meter_fails(tmp_path):
    path = tmp_path / "timer.txt"
    waves, _ = write_timer(path)
    vectors = {name: waves[name] for name in waves.names()}
    vectors["i(v.xcore.vrampdn)"] = -vectors["i(v.xcore.vrampdn)"]
    write_waves(path, waves.time, vectors)
    with pytest.raises(MeasureError, match="falling ramp charge"):
        blocks.timer_figures(read_waves(path), VDD, EXTRACTED)


def test_timer_whose_sense_amplifier_never_moves_fails(tmp_path):
    path = tmp_path / "timer.txt"
    waves, _ = write_timer(path)
    vectors = {name: waves[name] for name in waves.names()}
    vectors["xcore.xsa_outl"] = vectors["xcore.xsa_outr"] = np.full_like(waves.time, VDD)
    write_waves(path, waves.time, vectors)
    with pytest.raises(MeasureError, match="outputs do not fall"):
        blocks.timer_figures(read_waves(path), VDD, EXTRACTED)


# 5: noise

def test_white_noise_known_answer():
    frequency = np.logspace(6, 11, 101)
    density = np.full_like(frequency, 4e-9)
    rms = blocks.integrated_noise(frequency, density, 1e6, 2.5e9)
    assert rms == pytest.approx(4e-9 * math.sqrt(2.5e9 - 1e6), rel=1e-6)


def test_flicker_noise_known_answer():
    frequency = np.logspace(6, 11, 101)
    density = 1e-6 / np.sqrt(frequency)
    rms = blocks.integrated_noise(frequency, density, 1e6, 1e9)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.log(1e3)), rel=0.01)


def test_noise_band_outside_the_sweep_fails():
    frequency = np.logspace(6, 11, 101)
    with pytest.raises(MeasureError, match="not inside the sweep"):
        blocks.integrated_noise(frequency, np.ones_like(frequency), 1e6, 2e11)


# 6 and 7: chain and slice

def test_chain_delay_known_answer(tmp_path):
    time = np.arange(0, 2.5e-9, 1e-12)
    write_waves(tmp_path / "chain.txt", time, {"v(chain0)": edge(time, 0.2e-9, 0, VDD),
                                              "v(chain21)": edge(time, 1.33e-9, 0, VDD)})
    waves = read_waves(tmp_path / "chain.txt")
    assert blocks.chain_delay(waves, VDD, "chain0", "chain21") == pytest.approx(1.13e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="chain0 does not rise after chain21"):
        blocks.chain_delay(waves, VDD, "chain21", "chain0")


def write_slice(path, bl_drop=0.22, blb_drop=0.01):
    time = np.arange(0, 3e-9, 1e-12)
    wordline, sense = 1.5e-9, 2.63e-9
    fraction = np.clip((time - wordline) / (sense - wordline), 0, None)
    write_waves(path, time, {
        "v(clk)": edge(time, 0.5e-9, 0, VDD),
        "v(sae)": edge(time, sense, 0, VDD),
        "v(wl0)": edge(time, wordline, 0, VDD),
        "v(bl)": VDD - bl_drop * fraction,
        "v(blb)": VDD - blb_drop * fraction,
    })
    return read_waves(path)


def test_slice_known_answer(tmp_path):
    waves = write_slice(tmp_path / "slice.txt")
    split, wl_to_sae = blocks.slice_read(waves, VDD, 0.0, 0, 0)
    assert split == pytest.approx(0.21, abs=1e-4)
    assert wl_to_sae == pytest.approx(1.13e-9, abs=1e-12)


def test_slice_split_takes_the_stored_bit_sign(tmp_path):
    waves = write_slice(tmp_path / "slice.txt")
    split, _ = blocks.slice_read(waves, VDD, 0.0, 0, 1)
    assert split == pytest.approx(-0.21, abs=1e-4)


def test_slice_without_its_wordline_fails(tmp_path):
    waves = write_slice(tmp_path / "slice.txt")
    with pytest.raises(WaveError, match="wl15"):
        blocks.slice_read(waves, VDD, 0.0, 15, 1)


SENSE_AMP_TEXT = """* a sense amplifier
.subckt other A B
xinl a b c d sg13_lv_nmos w=9u l=9u ng=9
.ends other
.subckt sense_amp BL BLB SAE DOUT VDD VSS
* xinl commented out w=1u l=1u ng=1
xtail cs SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xinl sl BL cs VSS sg13_lv_nmos w=4u l=0.4u ng=2
xinr sr BLB cs VSS sg13_lv_nmos l=0.4u w=4.2u ng=2
.ends sense_amp
"""


def test_device_sizes_of_one_subcircuit():
    sizes = device_sizes(SENSE_AMP_TEXT, "sense_amp", ("xtail", "xinl", "xinr"))
    assert sizes == {"xtail": "w=1u l=0.13u ng=1", "xinl": "w=4u l=0.4u ng=2", "xinr": "w=4.2u l=0.4u ng=2"}


@pytest.mark.parametrize("text, message", [
    (SENSE_AMP_TEXT.replace("xinr sr", "xinx sr"), "no xinr"),
    (SENSE_AMP_TEXT.replace(" ng=2\n.ends sense_amp", "\n.ends sense_amp"), "no ng"),
    (SENSE_AMP_TEXT.replace(".subckt sense_amp", ".subckt sense_amp2"), "no xtail"),
])
def test_device_sizes_missing_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        device_sizes(text, "sense_amp", ("xtail", "xinl", "xinr"))


def test_model_bench_reads_the_sense_amplifier_and_column():
    # The model bench's decks take the input pair and the bitline load from the design's own files.
    sys.path.insert(0, str(ROOT / "benches"))
    import model as model_bench
    pair = model_bench.input_pair("dl", "dr")
    sizes = device_sizes((ROOT / "spice/sense_amp.spice").read_text(), "sense_amp", ("xtail", "xinl", "xinr"))
    assert f"xinl dl inl cs 0 sg13_lv_nmos {sizes['xinl']}" in pair.splitlines()
    loads = model_bench.column_loads().splitlines()
    column = (ROOT / "spice/column.spice").read_text()
    assert len(loads) == sum(1 for line in column.splitlines() if " cap_cmim " in line or " cparasitic " in line)
    assert all(line.split()[1] in ("bl", "blb", "sae", "preb", "dout") and line.split()[2] == "0" for line in loads)
    assert {line.split()[1] for line in loads} >= {"bl", "blb"}
