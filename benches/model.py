# Real-number model against the transistors

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import measure  # noqa: E402
from sizing.measure import MeasureError  # noqa: E402
from sizing.ngspice_pool import SimulationError, find_errors, parse_printed  # noqa: E402

DECKS = ROOT / "benches" / "model"
TOP = ROOT / "build" / "xschem" / "jars.spice"
MODEL = ROOT / "model" / "jars_rnm.sv"
TESTBENCH = DECKS / "jars_rnm_tb.sv"
WORKERS = 3

# Stimulus shared by the model and the whole circuit, with the output compared once it has settled
CLOCK_PERIOD = 100e-9
ENABLE = 1e-6
STOP = 16e-6
WINDOW = (14e-6, 16e-6)
SAMPLE = 5e-9

# Load line: currents drawn from VPUMP, the first unloaded, and the window after full drive
LOADLINE_CURRENTS = (0.0, 50e-6, 100e-6, 150e-6)
LOADLINE_ENABLE = 0.5e-6
LOADLINE_STOP = 8e-6
LOADLINE_WINDOW = (7e-6, 8e-6)

# Regulator start-up: VPUMP ramp, the dropout plateau and its window
STARTUP_ENABLE = 0.5e-6
STARTUP_RAMP_END = 4.5e-6
DROP_START = 20e-6
DROP_END = 21e-6
STARTUP_STOP = 24e-6
DROP_WINDOW = (23e-6, 24e-6)

# Soft-start levels, as fractions of the settled reference, between which its slope is taken
SOFTSTART_LEVELS = (0.3, 0.8)
REFERENCE_STEP = 0.9

# The clock generator's net that rises with medium drive
MEDIUM_NET = "xclock.medium"

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


@dataclass
class Conditions:
    corner: str
    vdd: float
    vref: float
    iload: float
    header: Path
    netlist: Path
    folder: Path


def conditions(environment):
    """The corner's conditions from signoff's environment; raises on anything missing or garbled."""
    values = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_ILOAD",
                "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        text = environment.get(key, "").strip()
        if not text:
            raise BenchError(f"{key} is not set; run this bench through signoff with a row at a load (iload)")
        values[key] = text
    numbers = {}
    for key in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_ILOAD"):
        try:
            numbers[key] = float(values[key])
        except ValueError:
            raise BenchError(f"{key} = {values[key]!r} is not a number") from None
        if not math.isfinite(numbers[key]):
            raise BenchError(f"{key} = {values[key]!r} is not finite")
    if numbers["SIGNOFF_ILOAD"] <= 0:
        raise BenchError("the model bench compares at a load, so iload must be above zero")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise BenchError(f"{key} names {values[key]}, which does not exist")
    return Conditions(
        corner=values["SIGNOFF_CORNER"],
        vdd=numbers["SIGNOFF_VDD"],
        vref=numbers["SIGNOFF_VREF"],
        iload=numbers["SIGNOFF_ILOAD"],
        header=Path(values["SIGNOFF_HEADER"]),
        netlist=Path(values["SIGNOFF_NETLIST"]),
        folder=Path(values["SIGNOFF_DIR"]),
    )


# Measurements

def fit_load_line(currents, voltages):
    """Least-squares VPUMP = v0 - rout * I; returns (v0, rout, largest residual)."""
    currents, voltages = measure._arrays(currents, voltages, points=3)
    if np.ptp(currents) <= 0:
        raise MeasureError("load line needs at least two different currents")
    slope, v0 = np.polyfit(currents, voltages, 1)
    residual = voltages - (v0 + slope * currents)
    return float(v0), float(-slope), float(np.max(np.abs(residual)))


def crossing_time(time, signal, level, rising=True, after=None):
    """First time after `after` where the signal crosses level in the given direction, interpolated."""
    time, signal = measure._arrays(measure._times(time), signal)
    start = 0 if after is None else int(np.searchsorted(time, after))
    found = measure._crossing(signal[start:], level, falling=not rising)
    if found is None:
        direction = "rises" if rising else "falls"
        raise MeasureError(f"signal never {direction} through {level:g} after {time[start]:g} s")
    index, fraction = found
    return float(measure._at(time[start:], index, fraction))


def value_at(time, signal, instant):
    time, signal = measure._arrays(measure._times(time), signal)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside {time[0]:g} s to {time[-1]:g} s")
    return float(np.interp(instant, time, signal))


def ramp_slope(time, signal, start, final, levels=SOFTSTART_LEVELS):
    """Slope of a linear rise toward final, from its crossings of two fractions of final after start."""
    low, high = (level * final for level in levels)
    first = crossing_time(time, signal, low, rising=True, after=start)
    second = crossing_time(time, signal, high, rising=True, after=first)
    if second <= first:
        raise MeasureError("the ramp crosses its two levels at the same time")
    return (high - low) / (second - first)


def exponential_fit(time, values, start):
    """Final value and time constant of values = final + a exp(-(time - start) / tau), by least squares.

    The time constant is searched on a grid and the final value and amplitude solved at each point, so a
    step that has already settled still gives its final value.
    """
    time, values = measure._arrays(time, values, points=3)
    span = time[-1] - start
    if span <= 0:
        raise MeasureError("the samples end before the step starts")
    best = None
    for tau in np.logspace(math.log10(span / 200), math.log10(span * 20), 2000):
        basis = np.column_stack([np.ones_like(time), np.exp(-(time - start) / tau)])
        solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ solution - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(solution[0]), float(tau))
    return best[1], best[2]


def drive_step(time, vpump, start, stop, period):
    """Final value and time constant of VPUMP over one drive step, from its mean over each clock period."""
    if stop - start < 3 * period:
        raise MeasureError(f"a drive step of {(stop - start) * 1e6:.2f} us is too short to fit")
    centres = np.arange(start + period / 2, stop - period / 2 + 1e-15, period)
    means = [measure.window_mean(time, vpump, centre - period / 2, centre + period / 2) for centre in centres]
    return exponential_fit(centres, np.array(means), start)


def rising_edges(time, signal, level, start, stop):
    """Rising crossings of level after start and up to stop."""
    time, signal = measure._arrays(measure._times(time), signal)
    above = signal > level
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return int(np.count_nonzero((time[rises] > start) & (time[rises] <= stop)))


def trip_points(time, pg, tap, threshold):
    """Tap levels where PG first rises and then falls through threshold: (rising, falling)."""
    rise = crossing_time(time, pg, threshold, rising=True)
    fall = crossing_time(time, pg, threshold, rising=False, after=rise)
    return value_at(time, tap, rise), value_at(time, tap, fall)


def dropout_resistance(time, vpump, vreg, current, start, stop):
    drop = measure.window_mean(time, vpump, start, stop) - measure.window_mean(time, vreg, start, stop)
    flow = measure.window_mean(time, current, start, stop)
    if flow <= 0:
        raise MeasureError(f"the pass device carries {flow:g} A in dropout")
    return drop / flow


def crossover(freq, loop):
    return measure.unity_gain_frequency(freq, loop)


def output_error_mv(model_time, model_vreg, circuit_time, circuit_vreg, window=WINDOW):
    """Distance in mV between the model's and the transistors' mean output over the window."""
    model = measure.window_mean(model_time, model_vreg, *window)
    circuit = measure.window_mean(circuit_time, circuit_vreg, *window)
    return model, circuit, abs(model - circuit) * 1e3


def reservoir_size(netlist):
    """Width and length of the doubler's capacitor from VPUMP to GND in the netlist's text."""
    inside, found = False, []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "doubler"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sky130_fd_pr__cap_mim_m3_1" in line:
            nodes = {words[1].lower(), words[2].lower()} if len(words) > 2 else set()
            if nodes == {"vpump", "gnd"}:
                found.append(line)
    if len(found) != 1:
        raise MeasureError(f"expected one reservoir capacitor in the doubler, found {len(found)}")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", found[0]))
    try:
        return float(sizes["w"]), float(sizes["l"])
    except (KeyError, ValueError):
        raise MeasureError(f"cannot read w and l from: {found[0].strip()}") from None


def require(printed, name):
    return measure.require(printed, name)


# Parameter file

def write_params(path, params, title):
    lines = [f"# {line}" for line in title]
    width = max(len(name) for name in params)
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} = {value} is not finite")
        lines.append(f"{name:<{width}} {value:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read name value lines, skipping comments and blank lines; raises on a garbled or repeated line."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise MeasureError(f"{path} line {number} is not 'name value': {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds no number: {line!r}") from None
        if not math.isfinite(value) or words[0] in params:
            raise MeasureError(f"{path} line {number} is not finite or repeats a name: {line!r}")
        params[words[0]] = value
    if not params:
        raise MeasureError(f"{path} holds no parameters")
    return params


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        raise MeasureError(f"{path} was not written or is empty")
    lines = path.read_text().splitlines()
    if lines[0].split(",") != list(columns):
        raise MeasureError(f"{path} has the header {lines[0]!r}, expected {','.join(columns)}")
    try:
        table = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(columns) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds too few rows, the wrong columns, or nan")
    return [table[:, index] for index in range(len(columns))]


# Simulation runs

def render(template, values):
    text = template
    for key, value in values.items():
        marker = f"@{key}@"
        if marker not in text:
            raise BenchError(f"template has no {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"template keeps {', '.join(sorted(set(left)))}")
    return text


def run_deck(folder, name, text):
    """Run one ngspice deck in its own folder; return the values it printed. Raises on any failure."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    started = time.monotonic()
    log(f"{name}: started")
    with open(folder / "run.log", "w") as output:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=output, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    errors = find_errors(text)
    if code != 0 or errors:
        detail = errors[0] if errors else f"exit code {code}"
        raise SimulationError(f"{name}: {detail} (see {folder / 'run.log'})")
    printed = parse_printed(text)
    done = name.split("_")[0] + "_done"
    if printed.get(done) != 1:
        raise SimulationError(f"{name}: the deck did not finish (no {done} in {folder / 'run.log'})")
    log(f"{name}: finished in {time.monotonic() - started:.0f} s")
    return folder, printed


def loadline_resistance(vdd, current):
    # Aim at the current from 2 VDD less a rough output resistance of 1.2 kohm; the fit uses the real current
    return 1e12 if current == 0 else (2 * vdd - 1.2e3 * current) / current


def decks(run):
    common = {"HEADER": run.header, "NETLIST": run.netlist}
    clock = {"CLOCK_PERIOD": f"{CLOCK_PERIOD:g}", "CLOCK_HIGH": f"{CLOCK_PERIOD / 2 - 0.5e-9:g}"}
    reservoir_w, reservoir_l = reservoir_size(run.netlist.read_text())
    found = {}

    found["circuit"] = render((DECKS / "circuit.sp").read_text(), {
        **common, **clock, "TOP": TOP, "ENABLE": f"{ENABLE:g}", "ENABLE_END": f"{ENABLE + 0.5e-9:g}",
        "STOP": f"{STOP:g}",
    })
    for index, current in enumerate(LOADLINE_CURRENTS):
        found[f"loadline_{index}"] = render((DECKS / "loadline.sp").read_text(), {
            **common, **clock, "ENABLE": f"{LOADLINE_ENABLE:g}",
            "ENABLE_END": f"{LOADLINE_ENABLE + 0.5e-9:g}", "STOP": f"{LOADLINE_STOP:g}",
            "RLOAD": f"{loadline_resistance(run.vdd, current):.6g}", "MEDIUM": MEDIUM_NET,
        })
    found["core"] = render((DECKS / "core.sp").read_text(), {
        **common, "RLOAD": f"{2.8 / run.iload:.6g}", "VREF_LOW": f"{REFERENCE_STEP * run.vref:.6g}",
        "RES_W": f"{reservoir_w:g}", "RES_L": f"{reservoir_l:g}",
    })
    found["startup"] = render((DECKS / "startup.sp").read_text(), {
        **common, "ENABLE": f"{STARTUP_ENABLE:g}", "ENABLE_END": f"{STARTUP_ENABLE + 0.5e-9:g}",
        "RAMP_END": f"{STARTUP_RAMP_END:g}", "DROP_START": f"{DROP_START:g}", "DROP_END": f"{DROP_END:g}",
        "STOP": f"{STARTUP_STOP:g}",
    })
    found["loop"] = render((DECKS / "loop.sp").read_text(), common)
    found["trip"] = render((DECKS / "trip.sp").read_text(), common)
    return found


def simulate(run, texts):
    """Run every deck, the whole circuit first, at most WORKERS at once; raise if any of them failed."""
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, run.folder, name, text) for name, text in texts.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise SimulationError("; ".join(failures))
    return results


# Parameters from the block runs

def pump_parameters(run, results, capacitance):
    currents, voltages, soft_finals, medium_finals = [], [], [], []
    for index, target in enumerate(LOADLINE_CURRENTS):
        folder, _ = results[f"loadline_{index}"]
        scale, (vpump, full, enable, clock, medium) = measure.read_wrdata(folder / "loadline.txt", 5)
        resistance = float(f"{loadline_resistance(run.vdd, target):.6g}")
        enable_time = crossing_time(scale, enable, run.vdd / 2)
        medium_time = crossing_time(scale, medium, run.vdd / 2, after=enable_time)
        full_time = crossing_time(scale, full, run.vdd / 2, after=enable_time)
        if full_time + 1e-6 > LOADLINE_WINDOW[0]:
            raise MeasureError(f"full drive starts at {full_time * 1e6:.2f} us, too late for the load line's window")
        mean = measure.window_mean(scale, vpump, *LOADLINE_WINDOW)
        currents.append(mean / resistance)
        voltages.append(mean)

        # Fit each of the two softer drive steps as an exponential toward its own load line
        soft_final, soft_tau = drive_step(scale, vpump, enable_time, medium_time, CLOCK_PERIOD)
        medium_final, _ = drive_step(scale, vpump, medium_time, full_time, CLOCK_PERIOD)
        soft_finals.append(soft_final)
        medium_finals.append(medium_final)
        if target == 0:
            edges = (rising_edges(scale, clock, run.vdd / 2, enable_time, medium_time),
                     rising_edges(scale, clock, run.vdd / 2, enable_time, full_time))
            unloaded_tau = soft_tau
    v0, rout, residual = fit_load_line(currents, voltages)
    soft_v0, soft_rout, _ = fit_load_line(currents, soft_finals)
    medium_v0, medium_rout, _ = fit_load_line(currents, medium_finals)

    # A softer step whose final value hardly moves with load can fit a resistance a few ohms below zero
    soft_rout, medium_rout = max(soft_rout, 0.0), max(medium_rout, 0.0)
    line = np.column_stack([currents, voltages, v0 - rout * np.asarray(currents)])
    np.savetxt(run.folder / "loadline.csv", line, delimiter=",", header="current_a,vpump_v,fit_v",
               comments="", fmt="%.6e")
    return {"v0": v0, "rout": rout, "residual": residual, "soft_v0": soft_v0, "soft_rout": soft_rout,
            "soft_tau": unloaded_tau, "medium_v0": medium_v0, "medium_rout": medium_rout,
            "medium_edges": edges[0], "full_edges": edges[1]}


def core_parameters(run, printed):
    value = {name: require(printed, name) for name in (
        "vout_0", "vout_1", "vout_2", "pgtap_1", "draw_1", "diode_1", "load_1", "vpump_0",
        "divider_0", "off_vpump_current", "off_vreg_current", "cres_f", "cload_f", "draw_test")}
    gain = (value["vout_1"] - value["vout_2"]) / (run.vref * (1 - REFERENCE_STEP))
    return {
        "gain": gain,
        "offset": value["vout_0"] - gain * run.vref,
        "load_ohm": (value["vout_0"] - value["vout_1"]) / run.iload,
        "ratio": value["pgtap_1"] / value["vout_1"],
        "iq": value["draw_1"] - value["diode_1"] - value["load_1"],
        "divider": value["vout_0"] / value["divider_0"],
        "off_vpump": run.vdd / value["off_vpump_current"],
        "off_vreg": run.vdd / value["off_vreg_current"],
        "cres": value["cres_f"],
        "cload": value["cload_f"],
        "vout_core": value["vout_1"],
        "test_load": value["draw_test"] - value["draw_1"],
    }


def startup_parameters(run, folder):
    scale, (vpump, vreg, enable, vrefss, load, divider) = measure.read_wrdata(folder / "startup.txt", 6)
    enable_time = crossing_time(scale, enable, run.vdd / 2, after=STARTUP_ENABLE)
    level = value_at(scale, vpump, enable_time)
    final = measure.window_mean(scale, vrefss, DROP_START - 1e-6, DROP_START)
    slope = ramp_slope(scale, vrefss, enable_time, final)
    if enable_time + final / slope + 2e-6 > DROP_START - 1e-6:
        raise MeasureError(f"the soft start ({final / slope * 1e6:.2f} us) has not settled before the dropout ramp")
    ron = dropout_resistance(scale, vpump, vreg, load + divider, *DROP_WINDOW)
    return {"enable_v": level, "softstart_slope": slope, "ron": ron,
            "waveform": (scale, vreg, enable_time)}


def wake_delay(startup, core, loop, trips, iload):
    """Delay of the model's ramp that puts its VREG through the rising trip when the transistors' does.

    The model's VREG follows the ramp's target with the loop's first-order lag, which for a ramp is
    1/(2 pi fc); the rest of the transistors' lag, the amplifier's wake-up from its park, becomes a delay.
    """
    scale, vreg, enable_time = startup["waveform"]
    crossing = crossing_time(scale, vreg, trips["rise"], rising=True, after=enable_time)
    reference = (trips["rise"] - core["offset"] + core["load_ohm"] * iload) / core["gain"]
    ideal = enable_time + reference / startup["softstart_slope"] + 1 / (2 * math.pi * loop["fc"])
    return max(crossing - ideal, 0.0)


def loop_parameters(folder):
    freq, (loop,) = measure.read_wrdata(folder / "loop.txt", 1, complex_values=True)
    return {"fc": crossover(freq, loop), "pm": measure.phase_margin(freq, loop)}


def trip_parameters(run, folder, printed, ratio):
    scale, (pg, tap) = measure.read_wrdata(folder / "trip.txt", 2)
    rise, fall = trip_points(scale, pg, tap, run.vdd / 2)
    return {"rise": rise / ratio, "fall": fall / ratio, "draw": require(printed, "comparator_draw")}


# Model run and comparison

def run_model(run, params_path):
    folder = run.folder / "model"
    folder.mkdir(exist_ok=True)
    compiled = folder / "model.vvp"
    log("icarus: compiling and running the model")
    for command in (
        ["iverilog", "-g2012", "-o", str(compiled), str(MODEL), str(TESTBENCH)],
        ["vvp", "-n", str(compiled), f"+jars_params={params_path}", f"+vdd={run.vdd}", f"+iload={run.iload}",
         f"+period_ns={CLOCK_PERIOD * 1e9:g}", f"+enable_ns={ENABLE * 1e9:g}", f"+stop_ns={STOP * 1e9:g}",
         f"+sample_ns={SAMPLE * 1e9:g}", f"+wave={run.folder / 'model_wave.csv'}"],
    ):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise SimulationError(f"{command[0]} is not installed") from None
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            detail = (result.stdout + result.stderr).strip().splitlines()
            raise SimulationError(f"{command[0]} failed: {detail[-1] if detail else result.returncode}")
    printed = parse_printed(result.stdout)
    if "done_ns" not in printed:
        raise SimulationError("the model's testbench did not reach its stop time")
    log("icarus: model run finished")
    return printed


def compare(run, printed, circuit_folder):
    time_model, vpump_model, vreg_model, pg_model = read_csv(run.folder / "model_wave.csv",
                                                             ("time", "vpump", "vreg", "pg"))
    scale, (vpump, vreg, pg) = measure.read_wrdata(circuit_folder / "circuit.txt", 3)

    # Resample the transistors on the model's grid for the plots
    pg_logic = (np.interp(time_model, scale, pg) > run.vdd / 2).astype(int)
    table = np.column_stack([time_model, np.interp(time_model, scale, vpump), np.interp(time_model, scale, vreg),
                             pg_logic])
    np.savetxt(run.folder / "transistor_wave.csv", table, delimiter=",", header="time,vpump,vreg,pg",
               comments="", fmt=["%.6e", "%.6f", "%.6f", "%d"])

    vout_model, vout_circuit, error = output_error_mv(time_model, vreg_model, scale, vreg)
    if "pg_rise_ns" not in printed:
        raise MeasureError("the model's power-good never rose")
    return {
        "vout_model": vout_model,
        "vout_circuit": vout_circuit,
        "error_mv": error,
        "pg_model_us": (printed["pg_rise_ns"] * 1e-9 - ENABLE) * 1e6,
        "pg_circuit_us": (crossing_time(scale, pg, run.vdd / 2, after=ENABLE) - ENABLE) * 1e6,
        "vpump_model": measure.window_mean(time_model, vpump_model, *WINDOW),
        "vpump_circuit": measure.window_mean(scale, vpump, *WINDOW),
    }


def main():
    started = time.monotonic()
    run = conditions(os.environ)
    log(f"{run.corner}: vdd {run.vdd} V, vref {run.vref} V, iload {run.iload * 1e6:g} uA, in {run.folder}")
    for tool in ("ngspice", "iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            raise BenchError(f"{tool} is not on PATH")
    if not TOP.is_file():
        raise BenchError(f"{TOP} is missing; build it with make netlist")

    results = simulate(run, decks(run))

    # Turn the block runs into the model's parameters
    core = core_parameters(run, results["core"][1])
    pump = pump_parameters(run, results, core["cres"])
    startup = startup_parameters(run, results["startup"][0])
    loop = loop_parameters(results["loop"][0])
    trips = trip_parameters(run, results["trip"][0], results["trip"][1], core["ratio"])
    wake = wake_delay(startup, core, loop, trips, run.iload)
    params = {
        "pump_loss_v": 2 * run.vdd - pump["v0"],
        "pump_rout_ohm": pump["rout"],
        "pump_soft_loss_v": 2 * run.vdd - pump["soft_v0"],
        "pump_soft_rout_ohm": pump["soft_rout"],
        "pump_soft_tau_s": pump["soft_tau"],
        "pump_medium_loss_v": 2 * run.vdd - pump["medium_v0"],
        "pump_medium_rout_ohm": pump["medium_rout"],
        "pump_medium_edges": pump["medium_edges"],
        "pump_full_edges": pump["full_edges"],
        "pump_cres_f": core["cres"],
        "core_iq_a": core["iq"] + trips["draw"],
        "core_enable_v": startup["enable_v"],
        "divider_ohm": core["divider"],
        "discharge_vpump_ohm": core["off_vpump"],
        "discharge_vreg_ohm": core["off_vreg"],
        "vref_v": run.vref,
        "softstart_slope_v_s": startup["softstart_slope"],
        "reg_wake_s": wake,
        "reg_gain": core["gain"],
        "reg_offset_v": core["offset"],
        "reg_load_ohm": core["load_ohm"],
        "loop_fc_hz": loop["fc"],
        "pass_ron_ohm": startup["ron"],
        "load_cap_f": core["cload"],
        "pg_rise_v": trips["rise"],
        "pg_fall_v": trips["fall"],
        "test_load_a": core["test_load"],
    }
    params_path = run.folder / "model.params"
    write_params(params_path, params, [
        f"Jars real-number model parameters, {run.corner} corner (vdd {run.vdd} V, vref {run.vref} V),",
        f"written by benches/model.py from block runs at a load of {run.iload * 1e6:g} uA.",
    ])
    log(f"parameters written to {params_path}")

    figures = compare(run, run_model(run, params_path), results["circuit"][0])

    # Print the figures
    for name, value in [
        ("vout_v", figures["vout_model"]),
        ("error_mv", figures["error_mv"]),
        ("circuit_vout_v", figures["vout_circuit"]),
        ("core_vout_v", core["vout_core"]),
        ("model_pg_us", figures["pg_model_us"]),
        ("pg_us", figures["pg_circuit_us"]),
        ("pg_error_cycles", (figures["pg_model_us"] - figures["pg_circuit_us"]) * 1e-6 / CLOCK_PERIOD),
        ("model_vpump_v", figures["vpump_model"]),
        ("circuit_vpump_v", figures["vpump_circuit"]),
        ("pump_loss_mv", params["pump_loss_v"] * 1e3),
        ("pump_rout_ohm", pump["rout"]),
        ("pump_soft_rout_kohm", pump["soft_rout"] * 1e-3),
        ("pump_soft_tau_us", pump["soft_tau"] * 1e6),
        ("pump_medium_rout_ohm", pump["medium_rout"]),
        ("pump_medium_edges", pump["medium_edges"]),
        ("pump_full_edges", pump["full_edges"]),
        ("pump_cres_pf", core["cres"] * 1e12),
        ("loadline_residual_mv", pump["residual"] * 1e3),
        ("core_iq_ua", params["core_iq_a"] * 1e6),
        ("enable_v", startup["enable_v"]),
        ("softstart_slope_v_us", startup["softstart_slope"] * 1e-6),
        ("reg_wake_us", wake * 1e6),
        ("test_load_ua", core["test_load"] * 1e6),
        ("loop_fc_khz", loop["fc"] * 1e-3),
        ("loop_pm_deg", loop["pm"]),
        ("pass_ron_ohm", startup["ron"]),
        ("pg_rise_v", trips["rise"]),
        ("pg_fall_v", trips["fall"]),
    ]:
        print(f"{name} = {value:.6g}", flush=True)
    log(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError, OSError) as error:
        log(f"FAILED: {error}")
        sys.exit(1)
