#!/usr/bin/env python3
# Crossings of the specification's ranges

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/jars.toml")
LIMITS = Path("signoff/jars.limits.toml")
SCRATCH = Path("build/crossings/jars-crossings.toml")

# Name, process, supply, temperature, resistors and capacitors
CORNERS = [
    ("ss_1v71_hot", "ss", 1.71, 85, "high", "low"),
    ("ff_1v89_cold", "ff", 1.89, -40, "low", "high"),
    ("ff_1v71_hot", "ff", 1.71, 85, "low", "high"),
    ("ss_1v71_cold_reslow", "ss", 1.71, -40, "low", "high"),
    ("ff_1v89_hot_reshigh", "ff", 1.89, 85, "high", "low"),
]

FIXED_BENCHES = ["doubler", "core_dc", "loop", "pump", "reenable"]


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def entry(path, table, name):
    found = [item for item in tomllib.loads(path.read_text()).get(table, []) if item["name"] == name]
    if len(found) != 1:
        sys.exit(f"crossings: no single {table} named {name} in {path}")
    return found[0]


def pgcomp_benches():
    config = tomllib.loads(CONFIG.read_text())
    return [bench["name"] for bench in config.get("bench", [])
            if bench["name"].startswith("pgcomp") or "pgcomp" in bench.get("deck", "")]


def write_config():
    params = entry(LIMITS, "corner", "typical").get("params", {})
    output = entry(LIMITS, "spec", "vout_mismatch")
    plate_bias = entry(CONFIG, "spec", "plate_bias_doubler_hot")
    lines = [
        "# Scratch configuration for the crossings run, written by scripts/crossings.py",
        f'include = "{CONFIG}"',
        'name = "jars-crossings"',
        "",
    ]
    for name, process, vdd, temp, res, cap in CORNERS:
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{res}"',
            f'cap = "{cap}"',
            f"params = {toml_value(params)}",
            "",
        ]

    # Judge the doubler's plate bias at each crossing itself, since its sign-off row is set at 85 C
    lines += [
        "[[spec]]",
        'name = "crossing_doubler_plate_bias"',
        'about = "Largest forward bias of a top plate over its well in the doubler testbench, at the crossing itself"',
        'figure = "doubler.plate_fwd_v"',
        f"max = {plate_bias['max']}",
        'unit = "V"',
        "",
    ]

    # Give core_dc the loads and limits of its mismatch row, which --samples 0 leaves out
    lines += [
        "[[spec]]",
        'name = "crossing_core_dc_vout"',
        'about = "Output of the regulator core fed from a resistive pump, no mismatch, zero and 100 uA"',
        'figure = "core_dc.vout"',
        f"min = {output['min']}",
        f"max = {output['max']}",
        'unit = "V"',
        f"at = {toml_value(output['at'])}",
        "",
    ]
    SCRATCH.parent.mkdir(parents=True, exist_ok=True)
    SCRATCH.write_text("\n".join(lines))


def supply_current(out_dir, corner):
    log = out_dir / "spec" / "pump" / f"{corner}_iload_0.0" / "run.log"
    if not log.is_file():
        return f"supply current at {corner}, no load: not measured, {log} is missing"
    for line in log.read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == "iq_ua":
            return f"supply current at {corner}, no load (pump bench): iq_ua = {parts[1].strip()} uA"
    return f"supply current at {corner}, no load: not measured, no iq_ua line in {log}"


def run_corner(corner, benches, jobs, log_path, notes):
    out_dir = Path(f"build/signoff/crossings-{corner}")
    command = ["signoff", "sim", str(SCRATCH), *benches, "--corner", corner,
               "--samples", "0", "-j", str(jobs), "--out", str(out_dir)]
    print(f"crossings: {corner}: {' '.join(command)}", flush=True)

    with log_path.open("w") as log:
        log.write(f"# {' '.join(command)}\n")
        for note in notes:
            log.write(f"# {note}\n")
        log.flush()
        with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                log.write(line)
                log.flush()
                print(line, end="", flush=True)
        status = process.returncode

        # Copy the judged rows, then the supply current
        table = out_dir / "spec" / "table.md"
        log.write("\n# spec table\n")
        log.write(table.read_text() if table.is_file() else f"no table, {table} is missing\n")
        current = supply_current(out_dir, corner)
        log.write(f"\n{current}\n")
        log.write(f"signoff sim exit status {status}\n")
        print(current, flush=True)
    return status


def main():
    parser = argparse.ArgumentParser(description="Run the short benches at the crossings of the specification's ranges")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--corner", action="append", help="only these corners")
    args = parser.parse_args()

    # Write the scratch configuration
    write_config()
    validated = subprocess.run(["signoff", "validate", str(SCRATCH)])
    if validated.returncode != 0:
        sys.exit(f"crossings: {SCRATCH} is not a valid configuration")

    # Pick the benches
    pgcomp = pgcomp_benches()
    benches = FIXED_BENCHES[:3] + pgcomp + FIXED_BENCHES[3:]
    notes = []
    if not pgcomp:
        notes.append("signoff/jars.toml lists no pgcomp bench, so the power-good comparator is not run")
        print(f"crossings: {notes[-1]}", flush=True)

    # Run every corner, failures too
    names = [corner[0] for corner in CORNERS]
    selected = args.corner or names
    unknown = [name for name in selected if name not in names]
    if unknown:
        sys.exit(f"crossings: unknown corner {', '.join(unknown)}")
    Path("runs").mkdir(exist_ok=True)
    failed = []
    for name in selected:
        status = run_corner(name, benches, args.jobs, Path(f"runs/crossings-{name}.log"), notes)
        if status != 0:
            failed.append(name)

    # Report
    if failed:
        print(f"crossings: signoff sim failed at {', '.join(failed)}; see runs/crossings-*.log", flush=True)
        return 1
    print("crossings: done, logs in runs/crossings-*.log", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
