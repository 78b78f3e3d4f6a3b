import copy
import importlib.util
import json
import math
import shutil
import time
from pathlib import Path

import pytest

from glowread import model
from glowread.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# kit's A_vt of the lv NMOS (3.9 mV um) over the root of the access device's 0.15 um x 0.9 um
SIGMA_VT_ACCESS = 0.0039 / math.sqrt(0.15 * 0.9)


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_inputs = script("model_inputs")
model_report = script("model_report")


def point(**changes):
    """tt point with a flat cell table, so split = I t_w / C_BL exactly.

    C_eq = 1 / (1/9 + 1/27) = 6.75 fF, ramp = 6.75 fF x 1.2 V / 18 uA = 450 ps,
    t_w = 50 + 450 + 180 = 680 ps, split = 20 uA x 680 ps / 80 fF = 170 mV.
    """
    params = {
        "process": "tt", "vdd": 1.2, "temp": 27,
        "cell_iv": {"v_bl": [1.2, 1.1, 1.0, 0.9, 0.8], "i_ua": [20.0] * 5},
        "access_gm_over_i": 10.0, "c_bl_ff": 80.0, "i_up_ua": 18.0, "i_dn_ua": 18.0, "c_up_ff": 9.0,
        "c_dn_ff": 27.0, "v_x": 1.2, "t_0_ps": 50.0, "t_f_ps": 180.0, "input_gm_over_i": 8.0,
        "input_gm_over_i_tt": 8.0, "noise_mv": 0.0, "chain_delay_ps": 400.0,
    }
    params.update(changes)
    return params


QUIET = {"offset_sigma_mv": 0.0, "offset_mean_mv": 0.0, "timer_sigma_ps": 0.0, "history_shift_mv": 0.0,
         "source": "hand-made figures"}


def split_of(params, measured=QUIET):
    return model.evaluate(params, [], measured)


# split

def test_known_split():
    result = split_of(point())
    assert result["t_w_ps"] == pytest.approx(680.0, rel=1e-3)
    assert result["split_mv"] == pytest.approx(170.0, rel=1e-3)
    assert result["split_chain_mv"] == pytest.approx(20 * 400 / 80, rel=1e-3)


def test_ramp_currents_are_not_swapped():
    # C_eq = 1 / (1/9 + (27/18)/27) = 6 fF, ramp 400 ps, t_w 630 ps; swapped, the ramp would be 491 ps
    result = split_of(point(i_dn_ua=27.0))
    assert result["c_eq_ff"] == pytest.approx(6.0, rel=1e-3)
    assert result["split_mv"] == pytest.approx(20 * 630 / 80, rel=1e-3)


def test_twice_the_bitline_capacitance_halves_the_split():
    assert split_of(point(c_bl_ff=160.0))["split_mv"] == pytest.approx(85.0, rel=1e-3)


def test_twice_the_ramp_currents_shortens_the_ramp():
    # ramp 225 ps, t_w 455 ps
    result = split_of(point(i_up_ua=36.0, i_dn_ua=36.0))
    assert result["split_mv"] == pytest.approx(20 * 455 / 80, rel=1e-3)
    assert result["split_mv"] != pytest.approx(170.0, rel=1e-3)


def test_cell_current_at_the_mean_bitline_voltage():
    # I = 20 uA at 1.2 V falling 25 uA/V, listed from low to high voltage:
    # s = 20 uA t/C / (1 + 25 uA/V t / 2C) with t/C = 680 ps / 80 fF
    table = {"v_bl": [0.8, 1.0, 1.2], "i_ua": [10.0, 15.0, 20.0]}
    expected = 0.170 / (1 + 25e-6 * 680e-12 / 80e-15 / 2)
    result = split_of(point(cell_iv=table))
    assert result["split_mv"] == pytest.approx(expected * 1e3, rel=1e-4)
    assert result["i_cell_ua"] == pytest.approx(20 - 25 * expected / 2, rel=1e-4)


@pytest.mark.parametrize("table", [
    {"v_bl": [1.2, 1.18, 1.15], "i_ua": [20.0, 20.0, 20.0]},
    {"v_bl": [1.1, 1.0, 0.8], "i_ua": [20.0, 20.0, 20.0]},
])
def test_table_must_cover_the_bitline(table):
    with pytest.raises(ModelError, match="cell_iv"):
        split_of(point(cell_iv=table))


# spreads and failure probability

def test_failure_probability_known_answer():
    # sigma = hypot(30, 0, 40) = 50 mV and margin 170 - |-20| = 150 mV, so p_bit = Phi(-3)
    gm_over_i = 0.040 / (0.170 * SIGMA_VT_ACCESS)
    measured = {"offset_sigma_mv": 30.0, "offset_mean_mv": -20.0, "timer_sigma_ps": 0.0, "history_shift_mv": 0.0, "source": "hand"}
    result = split_of(point(access_gm_over_i=gm_over_i), measured)
    assert result["sigma_split_mv"] == pytest.approx(40.0, rel=1e-3)
    assert result["p_bit"] == pytest.approx(1.3498980e-3, rel=1e-4)
    assert result["p_frame"] == pytest.approx(0.2923512, rel=1e-4)
    assert result["log10_p_frame"] == pytest.approx(math.log10(0.2923512), abs=1e-4)


def test_history_shift_comes_off_the_margin():
    # as above, with 10 mV of shift after a write: margin 140 mV, p_bit = Phi(-2.8)
    gm_over_i = 0.040 / (0.170 * SIGMA_VT_ACCESS)
    measured = {"offset_sigma_mv": 30.0, "offset_mean_mv": 20.0, "timer_sigma_ps": 0.0, "history_shift_mv": 10.0,
                "source": "hand"}
    result = split_of(point(access_gm_over_i=gm_over_i), measured)
    assert result["margin_mv"] == pytest.approx(140.0, rel=1e-3)
    assert result["p_bit"] == pytest.approx(2.5551303e-3, rel=1e-4)

    with pytest.raises(ModelError, match="history_shift_mv"):
        split_of(point(), dict(measured, history_shift_mv=-1.0))
    with pytest.raises(ModelError, match="history_shift_mv"):
        split_of(point(), {key: value for key, value in measured.items() if key != "history_shift_mv"})


def test_timer_sigma_term():
    # 20 uA x 20 ps / 80 fF = 5 mV beside 170 mV x 10/V x sigma_vt
    measured = dict(QUIET, timer_sigma_ps=20.0)
    expected = math.hypot(5.0, 170.0 * 10.0 * SIGMA_VT_ACCESS)
    assert split_of(point(), measured)["sigma_split_mv"] == pytest.approx(expected, rel=1e-4)


def test_offset_follows_the_input_pair():
    measured = dict(QUIET, offset_sigma_mv=8.0)
    assert split_of(point(input_gm_over_i=4.0), measured)["sigma_os_mv"] == pytest.approx(16.0, rel=1e-6)
    assert split_of(point(input_gm_over_i_tt=4.0), measured)["sigma_os_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("p_bit, p_frame", [(1e-3, 0.2259572), (0.5, 1.0)])
def test_frame_failure(p_bit, p_frame):
    assert math.exp(model.frame_failure_log(math.log(p_bit))) == pytest.approx(p_frame, rel=1e-6)


def test_frame_failure_does_not_underflow():
    assert model.frame_failure_log(math.log(1e-40)) / math.log(10) == pytest.approx(-37.591760, abs=1e-6)
    assert model.frame_failure_log(-400 * math.log(10)) / math.log(10) == pytest.approx(-397.591760, abs=1e-6)


def test_null_noise_fails():
    assert model.validate(point(noise_mv=None))["noise_mv"] is None
    with pytest.raises(ModelError, match="noise_mv"):
        split_of(point(noise_mv=None))


def test_access_sigma_from_the_kit():
    assert model.access_vt_sigma() == pytest.approx(SIGMA_VT_ACCESS, rel=1e-9)


def test_access_sigma_from_a_library(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0078\n")
    assert model.access_vt_sigma(library) == pytest.approx(2 * SIGMA_VT_ACCESS, rel=1e-9)


def test_access_sigma_absent(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    with pytest.raises(ModelError, match="sg13g2_lv_nmos_delvto_mm"):
        model.access_vt_sigma(library)
    with pytest.raises(ModelError):
        model.access_vt_sigma(tmp_path / "absent.lib")


# worst point

def located(vdd, temp, log10_p_frame):
    return {"process": "ss", "vdd": vdd, "temp": temp, "p_frame": 10 ** log10_p_frame,
            "log10_p_frame": log10_p_frame}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    points = [located(1.08, -40, -12.0), located(1.2, 27, -30.0), located(1.32, 125, -20.0)][::order]
    found = model.worst(points)
    assert (found["vdd"], found["temp"], found["log10_p_frame"], found["tied"]) == (1.08, -40, -12.0, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tie_goes_to_the_lowest_supply_then_the_coldest(order):
    points = [located(1.2, -40, -9.0), located(1.08, 125, -9.0), located(1.08, 27, -9.0),
              located(1.32, -40, -15.0)][::order]
    found = model.worst(points)
    assert (found["vdd"], found["temp"], found["tied"]) == (1.08, 27, 3)


def test_worst_below_double_precision():
    found = model.worst([located(1.2, 27, -400.0), located(1.08, -40, -350.0)])
    assert found["log10_p_frame"] == -350.0


def test_worst_rejects_nan():
    with pytest.raises(ModelError):
        model.worst([located(1.2, 27, -20.0), located(1.08, -40, math.nan)])


def test_grid_worst_and_timing():
    grid = []
    for vdd in (1.08, 1.2, 1.32):
        for temp in (-40, 27, 125):
            table = {"v_bl": [vdd, vdd - 0.2, vdd - 0.4], "i_ua": [20 * vdd / 1.2, 18 * vdd / 1.2, 15 * vdd / 1.2]}
            grid.append(point(vdd=vdd, temp=temp, cell_iv=table, t_f_ps=180 + temp / 2))
    measured = {"offset_sigma_mv": 8.0, "offset_mean_mv": -15.0, "timer_sigma_ps": 18.5, "history_shift_mv": 1.5,
                "source": "hand"}

    start = time.perf_counter()
    result = model.evaluate(point(), grid, measured)
    assert time.perf_counter() - start < 0.5

    assert len(result["grid"]) == 9
    assert (result["worst"]["vdd"], result["worst"]["temp"]) == (1.08, -40)
    assert result["worst"]["log10_p_frame"] == max(entry["log10_p_frame"] for entry in result["grid"])
    json.dumps(result)


def test_grid_of_another_process_fails():
    with pytest.raises(ModelError, match="process"):
        model.evaluate(point(), [point(process="ss")], QUIET)


# parameter checks

@pytest.mark.parametrize("change, key", [
    ({"c_dn_ff": None}, "c_dn_ff"),
    ({"i_up_ua": math.nan}, "i_up_ua"),
    ({"c_bl_ff": -80.0}, "c_bl_ff"),
    ({"i_dn_ua": 0.0}, "i_dn_ua"),
    ({"t_f_ps": -1.0}, "t_f_ps"),
    ({"v_x": "1.2"}, "v_x"),
    ({"process": "typical"}, "process"),
    ({"cell_iv": {"v_bl": [1.2, 1.0], "i_ua": [20.0, 19.0]}}, "cell_iv"),
    ({"cell_iv": {"v_bl": [1.2, 0.9, 1.0], "i_ua": [20.0, 19.0, 18.0]}}, "cell_iv"),
    ({"cell_iv": {"v_bl": [1.2, 1.1, 1.0], "i_ua": [20.0, -19.0, 18.0]}}, "cell_iv"),
    ({"cell_iv": {"v_bl": [1.2, 1.1, 1.0], "i_ua": [20.0, 19.0]}}, "cell_iv"),
])
def test_bad_parameter_fails(change, key):
    with pytest.raises(ModelError, match=key):
        model.validate(point(**change))


@pytest.mark.parametrize("key", ["c_up_ff", "noise_mv", "cell_iv", "temp", "chain_delay_ps"])
def test_missing_key_fails(key):
    params = point()
    del params[key]
    with pytest.raises(ModelError, match=key):
        model.validate(params)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(point())[:-40])
    with pytest.raises(ModelError, match="not valid JSON"):
        model.load_parameters(path)
    with pytest.raises(ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_nan_in_a_parameter_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(point(c_bl_ff=math.nan)))
    with pytest.raises(ModelError, match="c_bl_ff"):
        model.load_parameters(path)


def test_measured_file(tmp_path):
    committed = model.load_measured(ROOT / "model" / "measured_tt.json")
    assert committed["offset_sigma_mv"] > 0 and committed["timer_sigma_ps"] > 0

    path = tmp_path / "measured.json"
    path.write_text(json.dumps({key: value for key, value in QUIET.items() if key != "source"}))
    with pytest.raises(ModelError, match="source"):
        model.load_measured(path)
    path.write_text('{"offset_sigma_mv": 8.1,')
    with pytest.raises(ModelError, match="not valid JSON"):
        model.load_measured(path)


def test_command_line(tmp_path, capsys):
    corner = tmp_path / "tt.json"
    corner.write_text(json.dumps(point()))
    measured = tmp_path / "measured.json"
    measured.write_text(json.dumps(QUIET))

    assert model.main([str(corner), str(corner), "--measured", str(measured)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["split_mv"] == "170.00"
    assert "sigma_n_estimate_mv" in figures

    corner.write_text(json.dumps(point(c_up_ff=-9.0)))
    assert model.main([str(corner), "--measured", str(measured)]) == 1
    assert "c_up_ff" in capsys.readouterr().err


# model_inputs.py

def test_model_inputs_known_answer(tmp_path):
    out = tmp_path / "measured.json"
    code = model_inputs.main([str(CASES / "model_inputs" / "good"), "--source", "CI run of commit abc1234",
                              "--out", str(out)])
    assert code == 0
    assert out.read_text().splitlines()[0].startswith('{"generated_by": "scripts/model_inputs.py')

    # 15 samples at -12 mV and 15 at -8 mV; sigma over 29 degrees of freedom
    measured = model.load_measured(out)
    assert measured["offset_mean_mv"] == pytest.approx(-10.0, abs=1e-4)
    assert measured["offset_sigma_mv"] == pytest.approx(2 * math.sqrt(30 / 29), abs=1e-4)
    assert measured["timer_sigma_ps"] == 21.25
    assert measured["history_shift_mv"] == 0.75
    assert "CI run of commit abc1234" in measured["source"]


def test_model_inputs_broken_case_fails(tmp_path, capsys):
    out = tmp_path / "measured.json"
    assert model_inputs.main([str(CASES / "model_inputs" / "broken"), "--source", "x", "--out", str(out)]) == 1
    assert "tt_sample_17" in capsys.readouterr().err
    assert not out.exists()


@pytest.fixture
def inputs_folder(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASES / "model_inputs" / "good", folder)
    return folder


def run_inputs(folder, *extra):
    return model_inputs.main([str(folder), "--source", "x", "--out", str(folder / "measured.json"), *extra])


def test_model_inputs_too_few_samples(inputs_folder, capsys):
    shutil.rmtree(inputs_folder / "spec" / "offset" / "tt_sample_30")
    (inputs_folder / "spec" / "values.csv").unlink()
    assert run_inputs(inputs_folder, "--timer-sigma-ps", "18.5", "--timer-source", "CI run") == 1
    assert "29 samples" in capsys.readouterr().err


def test_model_inputs_timer_samples(inputs_folder):
    # 15 samples at 560 ps and 15 at 600 ps, so the sigma is 20 sqrt(30/29) ps
    (inputs_folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for index in range(1, 31):
        folder = inputs_folder / "spec" / "timer" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"rwl_to_done_ps = {560 if index % 2 else 600}\ncross_v = 0.88\n")
    assert run_inputs(inputs_folder) == 0
    measured = model.load_measured(inputs_folder / "measured.json")
    assert measured["timer_sigma_ps"] == pytest.approx(20 * math.sqrt(30 / 29), abs=1e-4)

    (inputs_folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ntimer_sigma,tt,19.5,ps,schematic\n")
    assert run_inputs(inputs_folder) == 1


def test_model_inputs_timer_sigma_given(inputs_folder):
    (inputs_folder / "spec" / "values.csv").unlink()
    assert run_inputs(inputs_folder) == 1
    assert run_inputs(inputs_folder, "--timer-sigma-ps", "18.5") == 1
    assert run_inputs(inputs_folder, "--timer-sigma-ps", "18.5", "--timer-source", "CI run of commit 6b20fea") == 0
    measured = model.load_measured(inputs_folder / "measured.json")
    assert measured["timer_sigma_ps"] == 18.5
    assert "CI run of commit 6b20fea" in measured["source"]


def test_model_inputs_needs_the_history_run(inputs_folder, capsys):
    log = inputs_folder / "spec" / "history" / "tt" / "command.log"
    log.write_text(log.read_text().replace("history_shift_mv = 0.750\n", ""))
    assert run_inputs(inputs_folder) == 1
    assert "history_shift_mv" in capsys.readouterr().err
    log.unlink()
    assert run_inputs(inputs_folder) == 1


def test_model_inputs_history_disagrees_with_signoff(inputs_folder):
    values = inputs_folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("offset_history,tt,0.75", "offset_history,tt,0.5"))
    assert run_inputs(inputs_folder) == 1


def test_model_inputs_disagrees_with_signoff(inputs_folder):
    values = inputs_folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.03419", "2.0"))
    assert run_inputs(inputs_folder) == 1


# model_report.py

def test_model_report_known_answer(capsys):
    assert model_report.main([str(CASES / "model_report" / "good")]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["split_model_spread"] == "1.2500"
    assert figures["split_chain_spread"] == "2.0000"
    assert figures["grid_model_spread"] == "1.5000"
    assert figures["grid_chain_spread"] == "4.0000"
    assert figures["p_frame_worst_log10"] == "-8.500"
    assert "worst p_frame at fs_hot (fs) 1.08 V 125 C" in lines
    assert "| ss_cold | 160.00 | 120.00 | 170.00 | -12.00 | 1.08 V -40 C |" in lines


def test_model_report_broken_case_fails(capsys):
    assert model_report.main([str(CASES / "model_report" / "broken")]) == 1
    assert "sf_cold" in capsys.readouterr().err


@pytest.fixture
def report_folder(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASES / "model_report" / "good", folder)
    return folder


def test_model_report_missing_corner(report_folder, capsys):
    shutil.rmtree(report_folder / "spec" / "model" / "ff_hot")
    assert model_report.main([str(report_folder)]) == 1
    assert "ff_hot" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [("split_chain_mv = 200.00", "split_chain_mv = nan"),
                                      ("split_model_mv = 190.00", "")])
def test_model_report_garbled_figures(report_folder, old, new):
    log = report_folder / "spec" / "model" / "fs_hot" / "command.log"
    log.write_text(log.read_text().replace(old, new))
    assert model_report.main([str(report_folder)]) == 1


def test_model_report_reads_what_evaluate_writes(tmp_path, capsys):
    # each corner's grid is evaluate()'s own result, dumped as it stands
    measured = {"offset_sigma_mv": 8.0, "offset_mean_mv": -15.0, "timer_sigma_ps": 18.5, "history_shift_mv": 1.5,
                "source": "hand"}
    for scale, (corner, process) in enumerate(model_report.CORNERS.items(), 1):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        grid = [point(process=process, vdd=vdd, temp=27, c_bl_ff=70.0 + 5 * scale,
                      cell_iv={"v_bl": [vdd, vdd - 0.2, vdd - 0.4], "i_ua": [20.0, 18.0, 15.0]})
                for vdd in (1.08, 1.2, 1.32)]
        result = model.evaluate(grid[1], grid, measured)
        (folder / "model_grid.json").write_text(json.dumps(result))
        (folder / "command.log").write_text(f"split_slice_mv = {result['split_mv']:.2f}\n"
                                            f"split_model_mv = {result['split_mv']:.2f}\n"
                                            f"split_chain_mv = {result['split_chain_mv']:.2f}\n")
    assert model_report.main([str(tmp_path)]) == 0
    assert "worst p_frame at fs_hot (fs) 1.08 V 27 C" in capsys.readouterr().out


def test_model_report_plot(report_folder, tmp_path):
    code = model_report.main([str(report_folder), "--plot", str(tmp_path / "plots")])
    if importlib.util.find_spec("matplotlib") is None:
        assert code == 1
    else:
        assert code == 0
        for name in ("model_p_frame.png", "model_split.png"):
            assert (tmp_path / "plots" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("splits", [(120.0, 95.5, 180.25), (180.25, 120.0, 95.5), (95.5, 180.25, 120.0)])
def test_split_extremes_in_any_order(splits):
    points = [{"split_mv": split, "vdd": vdd} for split, vdd in zip(splits, (1.08, 1.2, 1.32))]
    smallest, largest = model.split_extremes(points)
    assert smallest["split_mv"] == 95.5 and largest["split_mv"] == 180.25


def test_split_extremes_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.split_extremes([])
