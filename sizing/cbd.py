# Corner-based sizing

import argparse
import importlib
import importlib.util
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from sizing.ngspice_pool import Pool, SimulationError

PROCESSES = ("ss", "ff", "sf", "fs")
SUPPLIES = (("vl", 1.71), ("vh", 1.89))
TEMPERATURES = (("tl", -40), ("th", 85))
PASSIVES = {"ss": ("high", "low"), "ff": ("low", "high")}
NOMINAL = "nom"
FAILED_COST = 1.0e6
MODES = ("incremental", "full")
METHODS = ("nelder-mead", "differential-evolution")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def corners():
    """The 16 extreme corners, temperature varying fastest, then the nominal corner."""
    found = []
    for process in PROCESSES:
        for supply, vdd in SUPPLIES:
            for end, temp in TEMPERATURES:
                res, cap = PASSIVES.get(process, ("nom", "nom"))
                name = f"c{len(found) + 1}_{process}_{supply}_{end}"
                found.append(Corner(name, process, vdd, temp, res, cap))
    found.append(Corner(NOMINAL, "tt", 1.8, 27))
    return found


CORNER_ORDER = [corner.name for corner in corners()]


def header(corner, fixed=None, pdk_root=None):
    """Model and operating-point lines for one corner, as the sign-off tool writes its own."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    process = corner.process
    rescap = {"nom": "typical"}
    res, cap = rescap.get(corner.res, corner.res), rescap.get(corner.cap, corner.cap)
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{corner.res}.spice",
        f".include {root}/continuous/parameters_cap_{corner.cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{part}.spice")
    lines += [
        f".include {root}/corners/{process}.spice",
        f".include {root}/corners/{process}/specialized_cells.spice",
        f".include {root}/rescap/res_{res}__cap_{cap}.spice",
        f".include {root}/rescap/res_{res}__cap_{cap}__lin.spice",
        ".option seed=1",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]
    lines += [f".param {name}={value}" for name, value in (fixed or {}).items()]
    return "\n".join(lines) + "\n"


@dataclass
class Parameter:
    name: str
    lo: float
    hi: float
    init: float
    log: bool = False
    subckt: str | None = None

    def __post_init__(self):
        if not self.lo < self.hi or (self.log and self.lo <= 0):
            raise ValueError(f"parameter {self.name}: bounds {self.lo} to {self.hi} are not usable")

    def to_unit(self, value):
        if self.log:
            return (math.log(value) - math.log(self.lo)) / (math.log(self.hi) - math.log(self.lo))
        return (value - self.lo) / (self.hi - self.lo)

    def from_unit(self, unit):
        unit = min(max(float(unit), 0.0), 1.0)
        if self.log:
            return math.exp(math.log(self.lo) + unit * (math.log(self.hi) - math.log(self.lo)))
        return self.lo + unit * (self.hi - self.lo)

    def alteration(self, value):
        target = f"{self.subckt} " if self.subckt else ""
        return f"alterparam {target}{self.name}={value:.12g}"


SENSES = {"at least": 1, ">=": 1, ">": 1, "at most": -1, "<=": -1, "<": -1}


@dataclass
class Requirement:
    name: str
    sense: str
    target: float
    norm: float | None = None
    corners: tuple | None = None
    figure: str | None = None

    def __post_init__(self):
        if self.sense not in SENSES:
            raise ValueError(f"requirement {self.name}: sense must be 'at least' or 'at most', not {self.sense!r}")
        if self.norm is None:
            self.norm = abs(self.target) or 1.0
        if self.norm <= 0:
            raise ValueError(f"requirement {self.name}: norm must be positive")
        if self.figure is None:
            self.figure = self.name
        if self.corners is not None:
            self.corners = tuple(self.corners)

    @property
    def at_least(self):
        return SENSES[self.sense] > 0

    def shortfall(self, value):
        """Normalised distance of a value below an at-least target or above an at-most one; positive fails."""
        if self.at_least:
            return (self.target - value) / self.norm
        return (value - self.target) / self.norm


def worst_corner(requirement, values, order=None):
    """(corner, value, shortfall) of the worst corner among values {corner: figure, or None where it failed}.

    The largest shortfall wins, so a violation beats a met corner and a small margin beats a large one.
    Ties go to the corner that comes first in order, whatever the order of values.
    """
    rank = {name: index for index, name in enumerate(order or CORNER_ORDER)}
    worst = None
    for name in sorted(values, key=lambda corner: (rank.get(corner, len(rank)), corner)):
        value = values[name]
        shortfall = math.inf if value is None else requirement.shortfall(value)
        if worst is None or shortfall > worst[2]:
            worst = (name, value, shortfall)
    return worst


def _field(item, name, default=None):
    return item.get(name, default) if isinstance(item, dict) else getattr(item, name, default)


def as_parameter(item):
    return Parameter(
        name=_field(item, "name"),
        lo=float(_field(item, "lo")),
        hi=float(_field(item, "hi")),
        init=float(_field(item, "init")),
        log=bool(_field(item, "log", False)),
        subckt=_field(item, "subckt"),
    )


def as_requirement(item):
    return Requirement(
        name=_field(item, "name"),
        sense=_field(item, "sense"),
        target=float(_field(item, "target")),
        norm=_field(item, "norm"),
        corners=_field(item, "corners"),
        figure=_field(item, "figure"),
    )


@dataclass
class Row:
    requirement: Requirement
    corner: str
    value: float | None
    shortfall: float

    @property
    def violated(self):
        return self.shortfall > 0

    @property
    def contribution(self):
        return max(self.shortfall, 0.0)

    def text(self, width):
        requirement = self.requirement
        sense = ">" if requirement.at_least else "<"
        mark = "o" if self.violated else " "
        value = "failed" if self.value is None else f"{self.value:.3e}"
        contribution = "inf" if math.isinf(self.contribution) else f"{self.contribution:.3g}"
        return (
            f"{requirement.name:>{width}}  {sense}  {requirement.target:10.3e}    | {mark} {value:>10} "
            f"{self.corner} : {contribution}"
        )

    def record(self):
        return {
            "value": self.value,
            "corner": self.corner,
            "sense": self.requirement.sense,
            "target": self.requirement.target,
            "met": not self.violated,
            "contribution": self.contribution,
        }


@dataclass
class PassRecord:
    number: int
    failing: list
    lists: dict
    candidates: int = 0
    simulations: int = 0
    stopped: str = ""


@dataclass
class Outcome:
    success: bool
    mode: str
    design: dict
    figures: dict
    passes: list
    simulations: int
    lists: dict = field(default_factory=dict)


class _Stop(Exception):
    pass


class Logger:
    def __init__(self, target=None, echo=True):
        self.echo = echo
        self.owned = isinstance(target, (str, Path))
        self.stream = open(target, "a") if self.owned else target

    def __call__(self, text=""):
        for line in str(text).split("\n"):
            line = f"CBD: {line}"
            if self.echo:
                print(line, flush=True)
            if self.stream is not None:
                self.stream.write(line + "\n")
                self.stream.flush()

    def close(self):
        if self.owned:
            self.stream.close()


class Search:
    def __init__(self, problem, pool, corner_names, log, tradeoff=None):
        self.problem = problem
        self.pool = pool
        self.log = log
        self.params = [as_parameter(item) for item in problem.params]
        self.requirements = [as_requirement(item) for item in problem.requirements]
        self.corner_names = [name for name in CORNER_ORDER if name in corner_names]
        self.commands = list(problem.commands)
        self.area = getattr(problem, "area", None)
        self.cache = {}
        self.simulations = 0

        # Settle the trade-off term against the area of the initial design
        self.tradeoff = getattr(problem, "tradeoff", 0.0) if tradeoff is None else tradeoff
        self.area_norm = getattr(problem, "area_norm", None)
        if self.area is not None and not self.area_norm:
            self.area_norm = abs(self.area(self.values(self.initial()))) or 1.0

        for requirement in self.requirements:
            if not self.applicable(requirement):
                raise ValueError(f"requirement {requirement.name} applies to none of the corners in use")

    def initial(self):
        return np.array([param.to_unit(param.init) for param in self.params])

    def values(self, unit):
        return {param.name: param.from_unit(position) for param, position in zip(self.params, unit)}

    def design_only(self, requirement):
        return self.area is not None and requirement.figure == "area"

    def applicable(self, requirement):
        """Corners at which a requirement is judged; area is judged at the nominal corner alone."""
        if self.design_only(requirement):
            return [NOMINAL]
        allowed = requirement.corners
        return [name for name in self.corner_names if allowed is None or name in allowed]

    def simulated(self, lists):
        """Corners that a candidate must be simulated at to judge the listed requirements."""
        needed = {
            name
            for requirement in self.requirements
            if not self.design_only(requirement)
            for name in lists[requirement.name]
        }
        return [name for name in self.corner_names if name in needed]

    def simulate(self, values, names):
        """Figures at each named corner, {corner: figures or the exception that stopped them}."""
        key = tuple(values[param.name] for param in self.params)
        alterations = [param.alteration(values[param.name]) for param in self.params]
        wanted = {
            name: [
                requirement.figure
                for requirement in self.requirements
                if not self.design_only(requirement) and name in self.applicable(requirement)
            ]
            for name in names
        }

        def task(session):
            _, printed = session.evaluate(alterations, self.commands)
            figures = self.problem.measure(session.folder, printed)
            checked = {}
            for figure in wanted[session.label]:
                if figure not in figures:
                    raise SimulationError(f"{session.label}: measure returned no figure {figure}")
                value = figures[figure]
                if isinstance(value, complex) or value is None or not math.isfinite(value):
                    raise SimulationError(f"{session.label}: figure {figure} = {value!r}")
                checked[figure] = float(value)
            return {**figures, **checked}

        missing = [name for name in names if (key, name) not in self.cache]
        results = self.pool.map(missing, task)
        self.simulations += len(missing)
        for name, result in results.items():
            if not isinstance(result, Exception):
                self.cache[(key, name)] = result
        return {name: self.cache.get((key, name), results.get(name)) for name in names}

    def assess(self, values, results, lists):
        rows = []
        area = self.area(values) if self.area is not None else None
        for requirement in self.requirements:
            names = lists[requirement.name]
            if not names:
                continue
            figures = {}
            for name in names:
                if self.design_only(requirement):
                    figures[name] = area
                    continue
                result = results[name]
                figures[name] = None if isinstance(result, Exception) else result[requirement.figure]
            rows.append(Row(requirement, *worst_corner(requirement, figures)))
        return rows

    def trade(self, values):
        if self.area is None or not self.tradeoff:
            return 0.0
        return self.tradeoff * self.area(values) / self.area_norm

    def summary(self, rows):
        width = max(len(row.requirement.name) for row in rows)
        return "\n".join(row.text(width) for row in rows)

    def failures(self, results):
        return {name: result for name, result in results.items() if isinstance(result, Exception)}

    def optimise(self, start, lists, budget, seed, number, method, step):
        """Minimise the listed violations plus the trade-off term from start; return the best unit vector."""
        names = self.simulated(lists)
        self.log(f"Pass {number}, optimising at {len(names)} corners: {', '.join(names) or 'none'}")
        best = {"cost": math.inf, "unit": np.array(start, dtype=float)}
        state = {"count": 0, "stopped": "evaluation count used up"}

        def objective(unit):
            if state["count"] >= budget:
                raise _Stop()
            state["count"] += 1
            unit = np.clip(np.asarray(unit, dtype=float), 0.0, 1.0)
            values = self.values(unit)
            before = self.simulations
            results = self.simulate(values, names)
            failed = self.failures(results)
            if failed:
                name, error = next(iter(failed.items()))
                cost, violation = FAILED_COST, math.inf
                self.log(f"  eval {state['count']}: failed at {name}: {error}")
            else:
                rows = self.assess(values, results, lists)
                violation = sum(row.contribution for row in rows)
                cost = violation + self.trade(values)
            if cost < best["cost"]:
                best.update(cost=cost, unit=unit)
            if not failed:
                mark = " *" if best["unit"] is unit else ""
                self.log(
                    f"  eval {state['count']}: cost {cost:.4e} violation {violation:.4e} "
                    f"sims {self.simulations - before}{mark}"
                )

            # Stop at the first candidate that meets every listed requirement
            if violation == 0:
                best.update(cost=cost, unit=unit)
                state["stopped"] = "listed requirements met"
                raise _Stop()
            return cost

        dimension = len(self.params)
        bounds = [(0.0, 1.0)] * dimension
        generator = np.random.default_rng([seed, number])
        try:
            if method == "differential-evolution":
                optimize.differential_evolution(
                    objective, bounds, x0=np.clip(start, 0, 1), rng=generator, maxiter=budget,
                    popsize=max(3, min(15, budget // (10 * max(dimension, 1)))), tol=0.0, polish=False,
                    init="latinhypercube",
                )
            else:
                point, size = np.clip(start, 0, 1), step
                for attempt in range(budget):
                    simplex = self.simplex(point, size, generator if attempt else None)
                    optimize.minimize(
                        objective, point, method="Nelder-Mead", bounds=bounds,
                        options={"initial_simplex": simplex, "maxfev": budget, "xatol": 1e-3, "fatol": 1e-6,
                                 "adaptive": dimension > 3},
                    )
                    point, size = best["unit"], max(size / 2, 0.02)
                    self.log(f"  restart from the best point with step {size:.3g}")
        except _Stop:
            pass
        return best["unit"], state["count"], state["stopped"]

    def simplex(self, point, size, generator):
        """Start point and one vertex a step along each axis, turned inward at a bound and jittered on restarts."""
        vertices = [np.array(point, dtype=float)]
        for axis in range(len(point)):
            length = size if generator is None else size * generator.uniform(0.5, 1.0)
            sign = 1.0 if generator is None else generator.choice((-1.0, 1.0))
            vertex = np.array(point, dtype=float)
            moved = vertex[axis] + sign * length
            vertex[axis] = moved if 0.0 <= moved <= 1.0 else vertex[axis] - sign * length
            vertex[axis] = min(max(vertex[axis], 0.0), 1.0)
            vertices.append(vertex)
        return np.array(vertices)


def load_problem(spec):
    """A problem module by dotted name or by file path."""
    if spec.endswith(".py") or os.sep in spec:
        path = Path(spec)
        loader = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(loader)
        loader.loader.exec_module(module)
        return module
    return importlib.import_module(spec)


def decks(problem, names):
    title = getattr(problem, "__name__", "problem").rsplit(".", 1)[-1]
    fixed = getattr(problem, "fixed", {})
    body = problem.deck.rstrip()
    if body.lower().endswith("\n.end"):
        body = body[: -len(".end")].rstrip()
    by_name = {corner.name: corner for corner in corners()}
    return {name: f"* {title} at {name}\n{header(by_name[name], fixed)}{body}\n.end\n" for name in names}


def run(problem, mode="incremental", passes=3, evals_per_pass=100, seed=1, workers=None, log=None,
        corners_used=None, folder=None, method="nelder-mead", step=0.2, tradeoff=None, echo=True, pool=None):
    """Size a problem across corners; return an Outcome with the design, figures, passes and simulation count."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}")
    if method not in METHODS:
        raise ValueError(f"method must be one of {METHODS}")
    names = list(corners_used or getattr(problem, "corners", None) or CORNER_ORDER)
    unknown = [name for name in names if name not in CORNER_ORDER]
    if unknown:
        raise ValueError(f"unknown corners: {', '.join(unknown)}")
    title = getattr(problem, "__name__", "problem").rsplit(".", 1)[-1]
    folder = Path(folder or Path("build") / f"cbd-{title}-{mode}")
    logger = log if isinstance(log, Logger) else Logger(log, echo=echo)

    # Take a caller's pool as it is and leave it open
    owned = pool is None
    if owned:
        folder.mkdir(parents=True, exist_ok=True)
        pool = Pool(folder, decks(problem, names), workers=workers)
    try:
        search = Search(problem, pool, names, logger, tradeoff=tradeoff)
        logger(f"{title}: {mode} mode, {len(search.corner_names)} corners, {len(search.params)} parameters, "
               f"{passes} passes of at most {evals_per_pass} evaluations, seed {seed}, {pool.workers} workers")
        outcome = _passes(search, mode, passes, evals_per_pass, seed, method, step)
        logger(f"{'Success' if outcome.success else 'FAILURE'} after {len(outcome.passes)} full evaluations, "
               f"{outcome.simulations} corner simulations")
        width = max(len(name) for name in outcome.design)
        for name, value in outcome.design.items():
            logger(f"  {name:>{width}}: {value:.6e}")
    finally:
        if owned:
            pool.close()
        if logger is not log:
            logger.close()
    return outcome


def _passes(search, mode, passes, evals_per_pass, seed, method, step):
    full = {requirement.name: search.applicable(requirement) for requirement in search.requirements}
    lists = {requirement.name: [] for requirement in search.requirements}
    unit = search.initial()
    records = []
    rows = []
    success = False

    for number in range(1, passes + 2):
        search.log(f"Pass {number}, full corner evaluation")
        values = search.values(unit)
        before = search.simulations
        results = search.simulate(values, search.corner_names)
        for name, error in search.failures(results).items():
            search.log(f"  {name} failed: {error}")
        rows = search.assess(values, results, full)
        search.log(f"Pass {number}, corner summary")
        search.log(search.summary(rows))
        failing = [row.requirement.name for row in rows if row.violated]
        record = PassRecord(number, failing, {}, simulations=search.simulations - before)
        records.append(record)
        if not failing:
            success = True
            break
        if number > passes:
            search.log(f"Pass count used up with {len(failing)} requirements failing: {', '.join(failing)}")
            break

        # Grow the corner lists
        changed = {}
        for requirement in search.requirements:
            if mode == "full":
                wanted = full[requirement.name]
            elif number == 1:
                wanted = [next(row.corner for row in rows if row.requirement is requirement)]
            else:
                wanted = [
                    name for name in full[requirement.name]
                    if _fails(search, requirement, values, results, name)
                ]
            grown = [name for name in CORNER_ORDER if name in lists[requirement.name] or name in wanted]
            if grown != lists[requirement.name]:
                lists[requirement.name] = grown
                changed[requirement.name] = grown
        if changed:
            search.log(f"Pass {number}, updating corner lists")
            for name, names in changed.items():
                search.log(f"  {name}: {names}")
        record.lists = {name: list(names) for name, names in lists.items()}

        before = search.simulations
        unit, record.candidates, record.stopped = search.optimise(
            unit, lists, evals_per_pass, seed, number, method, step
        )
        record.simulations += search.simulations - before
        search.log(f"Pass {number}, optimiser stopped ({record.stopped}) after {record.candidates} evaluations, "
                   f"{search.simulations} corner simulations so far")

    return Outcome(
        success=success,
        mode=mode,
        design=search.values(unit),
        figures={row.requirement.name: row.record() for row in rows},
        passes=records,
        simulations=search.simulations,
        lists=lists,
    )


def _fails(search, requirement, values, results, name):
    if search.design_only(requirement):
        return requirement.shortfall(search.area(values)) > 0
    result = results[name]
    return isinstance(result, Exception) or requirement.shortfall(result[requirement.figure]) > 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.cbd", description="Corner-based sizing with ngspice.")
    parser.add_argument("problem", help="problem module, dotted name or file path")
    parser.add_argument("--mode", choices=MODES, default="incremental")
    parser.add_argument("--passes", type=int, default=3)
    parser.add_argument("--evals", type=int, default=100, help="optimiser evaluations per pass")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=None, help="corners simulated at once (default: cores)")
    parser.add_argument("--log", default=None, help="file that receives a copy of the log")
    parser.add_argument("--corners", default=None, help="comma-separated corner names (default: all 17)")
    parser.add_argument("--folder", default=None, help="run folder (default: build/cbd-PROBLEM-MODE)")
    parser.add_argument("--method", choices=METHODS, default="nelder-mead")
    arguments = parser.parse_args(argv)

    problem = load_problem(arguments.problem)
    outcome = run(
        problem,
        mode=arguments.mode,
        passes=arguments.passes,
        evals_per_pass=arguments.evals,
        seed=arguments.seed,
        workers=arguments.workers,
        log=arguments.log,
        corners_used=arguments.corners.split(",") if arguments.corners else None,
        folder=arguments.folder,
        method=arguments.method,
    )
    return 0 if outcome.success else 1


if __name__ == "__main__":
    # Run through the package module, so that problems importing sizing.cbd share its classes
    from sizing import cbd

    sys.exit(cbd.main())
