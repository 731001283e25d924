# Corner-based search checks

import os
import re
import signal
import types
from pathlib import Path

import pytest

from sizing import cbd, demo_problem
from sizing.cbd import Parameter, Requirement, worst_corner
from sizing.ngspice_pool import Pool, SimulationError

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


# Corners and model header

def test_seventeen_corners_in_order():
    found = cbd.corners()
    names = [corner.name for corner in found]
    assert len(found) == 17
    assert names[:4] == ["c1_ss_vl_tl", "c2_ss_vl_th", "c3_ss_vh_tl", "c4_ss_vh_th"]
    assert names[4] == "c5_ff_vl_tl" and names[8] == "c9_sf_vl_tl" and names[12] == "c13_fs_vl_tl"
    assert names[15:] == ["c16_fs_vh_th", "nom"]

    by_name = {corner.name: corner for corner in found}
    assert (by_name["c2_ss_vl_th"].vdd, by_name["c2_ss_vl_th"].temp) == (1.71, 85)
    assert (by_name["c3_ss_vh_tl"].vdd, by_name["c3_ss_vh_tl"].temp) == (1.89, -40)
    assert (by_name["c1_ss_vl_tl"].res, by_name["c1_ss_vl_tl"].cap) == ("high", "low")
    assert (by_name["c8_ff_vh_th"].res, by_name["c8_ff_vh_th"].cap) == ("low", "high")
    assert (by_name["c10_sf_vl_th"].res, by_name["c10_sf_vl_th"].cap) == ("nom", "nom")
    assert (by_name["nom"].process, by_name["nom"].vdd, by_name["nom"].temp) == ("tt", 1.8, 27)


def test_header_names_existing_kit_files():
    corner = {corner.name: corner for corner in cbd.corners()}["c1_ss_vl_tl"]
    text = cbd.header(corner, {"vref": 1.2, "ibias": 1e-5})
    included = re.findall(r"^\.include (\S+)$", text, re.M)
    assert len(included) == 13
    for path in included:
        assert Path(path).is_file(), path
    assert f"{PDK}/continuous/parameters_fet_ss.spice" in included
    assert f"{PDK}/continuous/parameters_res_high.spice" in included
    assert f"{PDK}/continuous/parameters_cap_low.spice" in included
    assert f"{PDK}/rescap/res_high__cap_low__lin.spice" in included
    for line in (".option seed=1", ".temp -40", ".param vdd=1.71", ".param vref=1.2", ".param mismatch_factor=1"):
        assert line in text.splitlines()

    nominal = cbd.header(cbd.corners()[-1])
    assert f"{PDK}/rescap/res_typical__cap_typical.spice" in nominal
    assert f"{PDK}/continuous/parameters_res_nom.spice" in nominal


# Requirements and worst corners

def test_worst_corner_at_least_either_order():
    requirement = Requirement("gain", "at least", 60.0, norm=10.0)
    values = {"c3_ss_vh_tl": 65.0, "c10_sf_vl_th": 58.0, "nom": 70.0}
    for ordered in (values, dict(reversed(values.items()))):
        corner, value, shortfall = worst_corner(requirement, ordered)
        assert (corner, value) == ("c10_sf_vl_th", 58.0)
        assert shortfall == pytest.approx(0.2)

    met = {"c3_ss_vh_tl": 65.0, "c10_sf_vl_th": 61.0, "nom": 70.0}
    for ordered in (met, dict(reversed(met.items()))):
        assert worst_corner(requirement, ordered)[:2] == ("c10_sf_vl_th", 61.0)


def test_worst_corner_at_most_either_order():
    requirement = Requirement("iq", "at most", 30e-6, norm=10e-6)
    values = {"c1_ss_vl_tl": 20e-6, "c8_ff_vh_th": 34e-6, "nom": 25e-6}
    for ordered in (values, dict(reversed(values.items()))):
        corner, value, shortfall = worst_corner(requirement, ordered)
        assert corner == "c8_ff_vh_th"
        assert shortfall == pytest.approx(0.4)

    met = {"c1_ss_vl_tl": 20e-6, "c8_ff_vh_th": 29e-6, "nom": 25e-6}
    for ordered in (met, dict(reversed(met.items()))):
        assert worst_corner(requirement, ordered)[0] == "c8_ff_vh_th"


def test_worst_corner_ties_and_failures():
    requirement = Requirement("pm", "at least", 55.0)
    tied = {"nom": 50.0, "c12_sf_vh_th": 50.0, "c2_ss_vl_th": 50.0}
    assert worst_corner(requirement, tied)[0] == "c2_ss_vl_th"
    assert worst_corner(requirement, dict(reversed(tied.items())))[0] == "c2_ss_vl_th"

    failed = {"c2_ss_vl_th": 10.0, "nom": None}
    corner, value, shortfall = worst_corner(requirement, failed)
    assert corner == "nom" and value is None and shortfall == float("inf")


def test_normalised_parameters():
    width = Parameter("w", lo=1.0, hi=100.0, init=10.0, log=True, subckt="ea")
    assert width.to_unit(10.0) == pytest.approx(0.5)
    assert width.from_unit(0.5) == pytest.approx(10.0)
    assert width.from_unit(1.7) == pytest.approx(100.0)
    assert width.from_unit(-0.2) == pytest.approx(1.0)
    assert width.alteration(12.5) == "alterparam ea w=12.5"

    capacitor = Parameter("cc", lo=1.0, hi=5.0, init=2.0)
    assert capacitor.to_unit(2.0) == pytest.approx(0.25)
    assert capacitor.alteration(3.0) == "alterparam cc=3"


def test_requirement_sense_and_default_norm():
    assert Requirement("vout", "at least", 0.8).shortfall(0.6) == pytest.approx(0.25)
    assert Requirement("iq", "at most", 30.0).shortfall(33.0) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        Requirement("iq", "below", 30.0)


# Engine on a synthetic problem without a simulator

class TableSession:
    def __init__(self, name, table):
        self.label = name
        self.folder = Path("/nonexistent") / name
        self.table = table

    def evaluate(self, alterations, commands):
        values = dict(re.fullmatch(r"alterparam (\w+)=(\S+)", line).groups() for line in alterations)
        return "", self.table(self.label, float(values["x"]))


class TablePool:
    workers = 1

    def __init__(self, names, table):
        self.sessions = {name: TableSession(name, table) for name in names}

    def map(self, names, task):
        results = {}
        for name in names:
            try:
                results[name] = task(self.sessions[name])
            except Exception as error:
                results[name] = error
        return results


LINES = {"c1_ss_vl_tl": (4.0, 0.0625), "c8_ff_vh_th": (1.0, 1.0), "nom": (2.5, 0.5)}


def line_table(name, x):
    if name == "c13_fs_vl_tl":
        raise SimulationError(f"{name}: no convergence")
    offset, slope = LINES[name]
    return {"f": offset + slope * x}


def synthetic_problem():
    # The worst corner moves from c8 to c1 as x rises, so a second pass must grow the list
    return types.SimpleNamespace(
        __name__="synthetic",
        params=[Parameter("x", lo=0.0, hi=10.0, init=1.0)],
        requirements=[Requirement("f", "at least", 4.5, norm=1.0)],
        commands=[],
        measure=lambda folder, printed: printed,
    )


def synthetic_run(names, passes, mode="incremental"):
    lines = []
    logger = cbd.Logger(types.SimpleNamespace(write=lines.append, flush=lambda: None), echo=False)
    outcome = cbd.run(
        synthetic_problem(), mode=mode, passes=passes, evals_per_pass=40, seed=3,
        corners_used=names, log=logger, pool=TablePool(names, line_table),
    )
    return outcome, "".join(lines)


def test_lists_grow_until_every_corner_passes():
    outcome, text = synthetic_run(list(LINES), passes=3)
    print(text)
    assert outcome.success
    assert outcome.lists["f"] == ["c1_ss_vl_tl", "c8_ff_vh_th"]
    assert outcome.passes[0].lists["f"] == ["c8_ff_vh_th"]
    assert outcome.design["x"] >= 8.0
    assert outcome.figures["f"]["corner"] == "c1_ss_vl_tl" and outcome.figures["f"]["met"]
    assert "Pass 2, updating corner lists" in text
    assert re.search(r"f  >   4\.500e\+00    \| o", text)


def test_pass_count_used_up_is_a_failure():
    outcome, text = synthetic_run(list(LINES), passes=1)
    assert not outcome.success
    assert not outcome.figures["f"]["met"]
    assert "Pass count used up" in text


def test_failed_corner_never_passes():
    outcome, text = synthetic_run([*LINES, "c13_fs_vl_tl"], passes=2)
    assert not outcome.success
    assert outcome.figures["f"]["corner"] == "c13_fs_vl_tl"
    assert outcome.figures["f"]["value"] is None
    assert "c13_fs_vl_tl failed: c13_fs_vl_tl: no convergence" in text
    assert re.search(r"eval \d+: failed at c13_fs_vl_tl", text)


def test_full_mode_simulates_every_corner_per_candidate():
    incremental, _ = synthetic_run(list(LINES), passes=3)
    full, _ = synthetic_run(list(LINES), passes=3, mode="full")
    assert full.success
    assert full.passes[0].lists["f"] == list(LINES)
    assert incremental.simulations < full.simulations


# ngspice sessions on the demo deck

@pytest.fixture(scope="module")
def nominal_pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sessions")
    with Pool(folder, cbd.decks(demo_problem, ["nom"]), workers=1) as pool:
        yield pool


DEVICE = "@m.x1.xm2.msky130_fd_pr__nfet_01v8[w]"


def evaluate_width(session, width, commands=("op", "print i(vdd)")):
    alterations = [f"alterparam demo_stage wn={width}", "alterparam demo_stage lr=60"]
    _, printed = session.evaluate(alterations, list(commands))
    return printed


def test_alterparam_resizes_a_device_inside_a_subcircuit(nominal_pool):
    session = nominal_pool.sessions["nom"]
    commands = ("op", "print i(vdd)", f"print {DEVICE}")
    narrow = evaluate_width(session, 2.0, commands)
    wide = evaluate_width(session, 4.0, commands)
    again = evaluate_width(session, 2.0, commands)
    print(f"supply current: {-narrow['i(vdd)']:.4e} A at wn=2, {-wide['i(vdd)']:.4e} A at wn=4")

    # The kit scales instance sizes by 1e-6
    assert narrow[DEVICE] == pytest.approx(2e-6)
    assert wide[DEVICE] == pytest.approx(4e-6)

    # The output branch mirrors 10 uA times wn / 2 on top of the 10 uA reference
    branch = {name: -printed["i(vdd)"] - 10e-6 for name, printed in (("narrow", narrow), ("wide", wide))}
    assert branch["wide"] / branch["narrow"] == pytest.approx(2.0, rel=0.05)
    assert again["i(vdd)"] == pytest.approx(narrow["i(vdd)"], rel=1e-9)
    assert session.starts == 1


def test_ngspice_error_raises(nominal_pool):
    session = nominal_pool.sessions["nom"]
    with pytest.raises(SimulationError, match="no such command"):
        session.evaluate([], ["op", "nosuchcommand"])
    with pytest.raises(SimulationError, match="not found"):
        session.evaluate(["alterparam demo_stage nosuch=1"], ["op"])
    with pytest.raises(SimulationError, match="out of interval"):
        session.evaluate([], ["ac dec 5 10 1e3", "meas ac gain find vdb(out) at=1e9"])


def test_numparam_question_is_refused(tmp_path):
    # ngspice asks on stdin whether to run a deck with an undefined parameter
    with Pool(tmp_path, cbd.decks(demo_problem, ["nom"]), workers=1) as pool:
        session = pool.sessions["nom"]
        with pytest.raises(SimulationError, match="exited"):
            session.evaluate(["alterparam demo_stage wn={nosuch}"], ["op"])
        assert -evaluate_width(session, 2.0)["i(vdd)"] > 10e-6


def test_dead_ngspice_raises_then_restarts(nominal_pool):
    session = nominal_pool.sessions["nom"]
    evaluate_width(session, 2.0)
    os.kill(session.process.pid, signal.SIGKILL)
    session.process.wait()
    with pytest.raises(SimulationError, match="died"):
        evaluate_width(session, 2.0)
    assert -evaluate_width(session, 2.0)["i(vdd)"] > 10e-6
    assert session.starts == 2


def test_missing_result_fails_the_corner(tmp_path):
    problem = types.SimpleNamespace(**{name: getattr(demo_problem, name) for name in
                                       ("deck", "fixed", "params", "requirements", "measure", "area")})
    problem.commands = [command for command in demo_problem.commands if not command.startswith("wrdata")]
    with Pool(tmp_path, cbd.decks(problem, ["nom"]), workers=1) as pool:
        search = cbd.Search(problem, pool, ["nom"], cbd.Logger(None, echo=False))
        results = search.simulate(search.values(search.initial()), ["nom"])
    assert isinstance(results["nom"], Exception)
    assert "ac.txt was not written" in str(results["nom"])


# End-to-end search on the demo problem

def test_demo_search_meets_every_corner_with_fewer_simulations(tmp_path):
    outcomes = {}
    for mode in cbd.MODES:
        print(f"demo search, {mode} mode")
        outcomes[mode] = cbd.run(
            demo_problem, mode=mode, passes=2, evals_per_pass=30, seed=1, workers=2,
            folder=tmp_path / mode, log=tmp_path / f"{mode}.log",
        )
    for mode, outcome in outcomes.items():
        print(f"{mode}: success {outcome.success}, {outcome.simulations} corner simulations")
        assert outcome.success
        assert all(figure["met"] for figure in outcome.figures.values())
    assert outcomes["incremental"].simulations < outcomes["full"].simulations

    text = (tmp_path / "incremental.log").read_text()
    assert "Pass 1, corner summary" in text
    assert "Pass 1, updating corner lists" in text
    assert "gain_db: ['c8_ff_vh_th']" in text
    assert (tmp_path / "incremental" / "nom" / "ac.txt").is_file()
