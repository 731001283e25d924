# Model bench measurements and the real-number model

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizing.measure import MeasureError
from sizing.ngspice_pool import SimulationError, parse_printed

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PARAMS = {
    "pump_loss_v": 0.05,
    "pump_rout_ohm": 900.0,
    "pump_soft_loss_v": 0.5,
    "pump_soft_rout_ohm": 3e3,
    "pump_soft_tau_s": 1e-6,
    "pump_medium_loss_v": 0.1,
    "pump_medium_rout_ohm": 1.5e3,
    "pump_medium_edges": 12,
    "pump_full_edges": 20,
    "pump_cres_f": 100e-12,
    "core_iq_a": 40e-6,
    "core_enable_v": 2.9,
    "divider_ohm": 280e3,
    "discharge_vpump_ohm": 8e3,
    "discharge_vreg_ohm": 4e3,
    "vref_v": 1.2,
    "softstart_slope_v_s": 0.3e6,
    "reg_wake_s": 0.5e-6,
    "reg_gain": 2.25,
    "reg_offset_v": 0.01,
    "reg_load_ohm": 50.0,
    "loop_fc_hz": 1e6,
    "pass_ron_ohm": 300.0,
    "load_cap_f": 200e-12,
    "pg_rise_v": 2.6,
    "pg_fall_v": 2.5,
    "test_load_a": 100e-6,
}


# Load line

def test_load_line_fit_recovers_source_and_resistance():
    currents = np.array([0.0, 50e-6, 100e-6, 150e-6])
    voltages = 3.55 - 880.0 * currents + np.array([0.4e-3, -0.4e-3, -0.4e-3, 0.4e-3])
    v0, rout, residual = bench.fit_load_line(currents, voltages)
    assert v0 == pytest.approx(3.55, abs=1e-6)
    assert rout == pytest.approx(880.0, rel=1e-3)
    assert residual == pytest.approx(0.4e-3, rel=1e-3)


def test_load_line_fit_ignores_point_order():
    currents = np.array([150e-6, 0.0, 100e-6, 50e-6])
    v0, rout, _ = bench.fit_load_line(currents, 3.4 - 1200.0 * currents)
    assert (v0, rout) == (pytest.approx(3.4), pytest.approx(1200.0))


@pytest.mark.parametrize("currents", [[0.0, 1e-4], [1e-4, 1e-4, 1e-4]])
def test_load_line_fit_refuses_too_few_currents(currents):
    with pytest.raises(MeasureError):
        bench.fit_load_line(currents, [3.4] * len(currents))


@pytest.mark.parametrize("start", [0.0, 1.6])
def test_drive_step_recovers_final_value_and_time_constant(start):
    tau, final, begin, end, period = 1.1e-6, 3.1, 1e-6, 4.2e-6, 100e-9
    time = np.linspace(0, 6e-6, 60001)
    ripple = 0.04 * np.sin(2 * np.pi * time / (period / 2))
    vpump = np.where(time < begin, start, final - (final - start) * np.exp(-(time - begin) / tau)) + ripple
    found_final, found_tau = bench.drive_step(time, vpump, begin, end, period)
    assert found_final == pytest.approx(final, abs=5e-3)
    assert found_tau == pytest.approx(tau, rel=2e-2)


def test_exponential_fit_of_a_settled_step_gives_its_level():
    time = np.linspace(0, 2e-6, 21)
    final, _ = bench.exponential_fit(time, np.full_like(time, 3.48), 0.0)
    assert final == pytest.approx(3.48, abs=1e-9)


def test_exponential_fit_refuses_too_few_samples():
    with pytest.raises(MeasureError):
        bench.exponential_fit(np.array([0.0, 1e-6]), np.array([1.0, 2.0]), 0.0)


def test_rising_edges_counted_inside_the_interval():
    time = np.linspace(0, 1e-6, 100001)
    clock = np.where((time % 100e-9) < 50e-9, 0.0, 1.8)
    assert bench.rising_edges(time, clock, 0.9, 0.0, 1e-6) == 10
    assert bench.rising_edges(time, clock, 0.9, 120e-9, 460e-9) == 4


# Crossings and trips

def test_crossing_time_direction_and_start():
    time = np.linspace(0, 4, 401)
    triangle = np.minimum(time, 4 - time)
    assert bench.crossing_time(time, triangle, 1.0, rising=True) == pytest.approx(1.0)
    assert bench.crossing_time(time, triangle, 1.0, rising=False) == pytest.approx(3.0)
    assert bench.crossing_time(time, triangle, 0.5, rising=False, after=2.0) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        bench.crossing_time(time, triangle, 2.5)


def sweep(rise, fall, points=4001):
    # Sweep the tap from 1.10 V to 1.30 V and back through a comparator with these trips
    time = np.linspace(0, 100e-6, points)
    tap = 1.30 - np.abs(time - 50e-6) / 50e-6 * 0.20
    pg, state = np.zeros_like(time), 0.0
    for index, level in enumerate(tap):
        if level >= rise:
            state = 1.8
        elif level < fall:
            state = 0.0
        pg[index] = state
    return time, pg, tap


@pytest.mark.parametrize("rise, fall", [(1.20, 1.18), (1.25, 1.15)])
def test_trip_points_keep_rising_and_falling_apart(rise, fall):
    time, pg, tap = sweep(rise, fall)
    found_rise, found_fall = bench.trip_points(time, pg, tap, 0.9)
    assert found_rise == pytest.approx(rise, abs=2e-4)
    assert found_fall == pytest.approx(fall, abs=2e-4)


def test_trip_points_need_both_edges():
    time = np.linspace(0, 100e-6, 1001)
    tap = np.linspace(1.1, 1.3, 1001)
    with pytest.raises(MeasureError):
        bench.trip_points(time, np.where(tap > 1.2, 1.8, 0.0), tap, 0.9)


# Soft start, loop and dropout

def test_ramp_slope_of_a_linear_soft_start():
    slope, final, enable = 0.3e6, 1.2, 3e-6
    time = np.linspace(0, 20e-6, 40001)
    signal = np.clip((time - enable) * slope, 0.0, final)
    assert bench.ramp_slope(time, signal, enable, final) == pytest.approx(slope, rel=1e-3)


def test_crossover_of_first_order_loop():
    gain, pole = 1e4, 200.0
    freq = np.logspace(0, 8, 801)
    loop = gain / (1 + 1j * freq / pole)
    assert bench.crossover(freq, loop) == pytest.approx(pole * math.sqrt(gain**2 - 1), rel=2e-3)


def test_dropout_resistance():
    time = np.linspace(0, 2e-6, 201)
    vpump = np.full_like(time, 2.65)
    vreg = np.full_like(time, 2.62)
    assert bench.dropout_resistance(time, vpump, vreg, np.full_like(time, 100e-6), 0.5e-6, 1.5e-6) \
        == pytest.approx(300.0)
    with pytest.raises(MeasureError):
        bench.dropout_resistance(time, vpump, vreg, np.zeros_like(time), 0.5e-6, 1.5e-6)


# Output error over the window

def test_window_mean_takes_out_ripple():
    time = np.linspace(0, 25e-6, 50001)
    vreg = 2.8 + 0.002 * np.sin(2 * np.pi * 20e6 * time)
    _, circuit, _ = bench.output_error_mv(time, vreg, time, vreg)
    assert circuit == pytest.approx(2.8, abs=1e-6)


@pytest.mark.parametrize("model_level, circuit_level", [(2.805, 2.800), (2.800, 2.805)])
def test_output_error_is_positive_either_way(model_level, circuit_level):
    time = np.linspace(0, bench.STOP, 5001)
    ramp = np.where(time < bench.WINDOW[0], 0.0, 1.0)
    model, circuit, error = bench.output_error_mv(time, model_level * ramp, time, circuit_level * ramp)
    assert error == pytest.approx(5.0, abs=0.2)
    assert model > circuit if model_level > circuit_level else model < circuit


# Inputs that must be refused

def test_reservoir_read_from_the_doubler_alone():
    netlist = "\n".join([
        ".subckt regctl VPUMP GND",
        "XC1 VPUMP GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        ".ends regctl",
        ".subckt doubler VDD GND BP1 BP2 VPUMP",
        "XCfly1 top1 BP1 sky130_fd_pr__cap_mim_m3_1 w=158 l=158",
        "XCres VPUMP GND sky130_fd_pr__cap_mim_m3_1 w=223.5 l=200.5  $ reservoir",
        ".ends doubler",
    ])
    assert bench.reservoir_size(netlist) == (223.5, 200.5)
    with pytest.raises(MeasureError):
        bench.reservoir_size(netlist.replace("XCres VPUMP GND", "XCres VPUMP x"))


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    bench.write_params(path, PARAMS, ["title"])
    assert bench.read_params(path) == pytest.approx(PARAMS, rel=1e-6)


@pytest.mark.parametrize("text", ["", "# only a comment\n", "pump_rout_ohm\n", "pump_rout_ohm 9x0\n",
                                  "pump_rout_ohm 900 ohm\n", "pump_rout_ohm nan\n",
                                  "pump_rout_ohm 900\npump_rout_ohm 800\n"])
def test_parameter_file_garbled(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(MeasureError):
        bench.read_params(path)


def test_printed_values_missing_or_garbled():
    printed = parse_printed("vout_0 = 2.8001\ndraw_1 = 1.36E-04\n")
    assert bench.require(printed, "draw_1") == pytest.approx(1.36e-4)
    with pytest.raises(MeasureError):
        bench.require(printed, "vout_1")
    with pytest.raises(SimulationError):
        parse_printed("vout_0 = 2.80.01\n")


def test_csv_refused_when_empty_or_misnamed(tmp_path):
    path = tmp_path / "wave.csv"
    path.write_text("")
    with pytest.raises(MeasureError):
        bench.read_csv(path, ("time", "vreg"))
    path.write_text("time,vout\n0,1\n1,2\n")
    with pytest.raises(MeasureError):
        bench.read_csv(path, ("time", "vreg"))
    path.write_text("time,vreg\n0,1\n1,x\n")
    with pytest.raises(MeasureError):
        bench.read_csv(path, ("time", "vreg"))


def environment(**changes):
    values = {
        "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2", "SIGNOFF_ILOAD": "0.0001",
        "SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": "/tmp",
    }
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_conditions_read_from_signoff():
    run = bench.conditions(environment())
    assert (run.vdd, run.vref, run.iload) == (1.8, 1.2, 1e-4)


@pytest.mark.parametrize("changes", [{"SIGNOFF_ILOAD": None}, {"SIGNOFF_ILOAD": "1e-4uA"},
                                     {"SIGNOFF_ILOAD": "0"}, {"SIGNOFF_VDD": "nan"},
                                     {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}])
def test_conditions_refused(changes):
    with pytest.raises(bench.BenchError):
        bench.conditions(environment(**changes))


def test_template_markers_all_replaced():
    assert bench.render("R1 a b @VALUE@", {"VALUE": 5}) == "R1 a b 5"
    with pytest.raises(bench.BenchError):
        bench.render("R1 a b @VALUE@ @OTHER@", {"VALUE": 5})
    with pytest.raises(bench.BenchError):
        bench.render("R1 a b 5", {"VALUE": 5})


# The real-number model in Icarus

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    output = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), str(bench.MODEL), str(bench.TESTBENCH)],
                   check=True)
    return output


def simulate(compiled, folder, params, vdd=1.8, iload=100e-6, period_ns=100, test=0):
    params_path = folder / "model.params"
    if params is not None:
        bench.write_params(params_path, params, ["test"])
    wave = folder / "wave.csv"
    result = subprocess.run(
        ["vvp", "-n", str(compiled), f"+jars_params={params_path}", f"+vdd={vdd}", f"+iload={iload}",
         f"+period_ns={period_ns}", f"+test={test}", "+enable_ns=1000", "+stop_ns=25000", "+sample_ns=5", f"+wave={wave}"],
        capture_output=True, text=True)
    return result, wave


def test_model_settles_at_its_equations(compiled, tmp_path):
    result, wave = simulate(compiled, tmp_path, PARAMS)
    assert result.returncode == 0, result.stdout + result.stderr
    time, vpump, vreg, pg = bench.read_csv(wave, ("time", "vpump", "vreg", "pg"))
    expected_vreg = 2.25 * 1.2 + 0.01 - 50.0 * 100e-6
    expected_vpump = 2 * 1.8 - 0.05 - (40e-6 + 100e-6) * 900.0
    assert vreg[-1] == pytest.approx(expected_vreg, abs=1e-4)
    assert vpump[-1] == pytest.approx(expected_vpump, abs=1e-4)
    assert pg[-1] == 1 and pg[time < 3e-6].max() == 0

    # PG rises with VREG through the rising trip, after full drive, the wake-up and the ramp
    rise = parse_printed(result.stdout)["pg_rise_ns"] * 1e-9
    assert bench.value_at(time, vreg, rise) == pytest.approx(2.6, abs=0.01)
    ramp = (2.6 - 0.01 + 50.0 * 100e-6) / 2.25 / 0.3e6
    expected = 1e-6 + 20 * 100e-9 + 0.5e-6 + ramp + 1 / (2 * math.pi * 1e6)
    assert rise == pytest.approx(expected, abs=0.05e-6)


def test_test_load_stands_in_for_the_load(compiled, tmp_path):
    loaded, loaded_wave = simulate(compiled, tmp_path, PARAMS)
    (tmp_path / "test").mkdir()
    tested, tested_wave = simulate(compiled, tmp_path / "test", PARAMS, iload=0.0, test=1)
    assert loaded.returncode == 0 and tested.returncode == 0, tested.stdout + tested.stderr
    _, _, vreg_loaded, _ = bench.read_csv(loaded_wave, ("time", "vpump", "vreg", "pg"))
    _, _, vreg_tested, _ = bench.read_csv(tested_wave, ("time", "vpump", "vreg", "pg"))
    assert vreg_tested[-1] == pytest.approx(vreg_loaded[-1], abs=1e-6)
    assert parse_printed(tested.stdout)["pg_rise_ns"] == pytest.approx(parse_printed(loaded.stdout)["pg_rise_ns"])


def test_pump_steps_counted_in_clock_edges(compiled, tmp_path):
    # A slower clock stretches the soft and medium steps, so PG comes later by the extra edge time
    fast, _ = simulate(compiled, tmp_path, PARAMS)
    (tmp_path / "slow").mkdir()
    slow, _ = simulate(compiled, tmp_path / "slow", PARAMS, period_ns=200)
    assert fast.returncode == 0 and slow.returncode == 0
    delay = (parse_printed(slow.stdout)["pg_rise_ns"] - parse_printed(fast.stdout)["pg_rise_ns"]) * 1e-9
    assert delay == pytest.approx(20 * 100e-9, abs=0.1e-6)


def test_model_held_in_dropout(compiled, tmp_path):
    params = dict(PARAMS, pump_rout_ohm=4000.0)
    result, wave = simulate(compiled, tmp_path, params, vdd=1.6)
    assert result.returncode == 0, result.stdout + result.stderr
    _, vpump, vreg, _ = bench.read_csv(wave, ("time", "vpump", "vreg", "pg"))
    assert vpump[-1] < 2.7
    assert vreg[-1] == pytest.approx(vpump[-1] - 100e-6 * 300.0, abs=1e-3)


def test_model_needs_a_running_clock(compiled, tmp_path):
    result, wave = simulate(compiled, tmp_path, PARAMS, period_ns=1e9)
    assert result.returncode == 0, result.stdout + result.stderr
    _, vpump, vreg, pg = bench.read_csv(wave, ("time", "vpump", "vreg", "pg"))
    assert vpump.max() == 0 and vreg.max() == 0 and pg.max() == 0


@pytest.mark.parametrize("change", ["missing", "garbled", "no_file"])
def test_model_stops_on_bad_parameters(compiled, tmp_path, change):
    params = dict(PARAMS)
    if change == "missing":
        del params["pass_ron_ohm"]
    elif change == "garbled":
        bench.write_params(tmp_path / "model.params", params, ["test"])
        text = (tmp_path / "model.params").read_text().replace("9.000000e+02", "9.0x0e+02")
        (tmp_path / "model.params").write_text(text)
        params = None
    else:
        params = None
    result, _ = simulate(compiled, tmp_path, params)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_model_stops_without_parameter_file_named(compiled, tmp_path):
    result = subprocess.run(["vvp", "-n", str(compiled), "+vdd=1.8", "+iload=0", "+period_ns=100", "+enable_ns=1000",
                             "+stop_ns=100", "+sample_ns=5", f"+wave={tmp_path / 'wave.csv'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "jars_params" in result.stdout + result.stderr
