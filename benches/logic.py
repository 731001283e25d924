#!/usr/bin/env python3
# Icarus runs of the test-mode benches

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = "tests/cases/model_typical.params"

BENCHES = {
    "logic": {
        "top": "logic_tb",
        "sources": ["rtl/testmode.sv", "model/jars_rnm.sv", "benches/logic_tb.sv"],
        "plusargs": [f"+jars_params={ROOT / PARAMS}"],
        "inputs": [PARAMS],
        "figure": "failures",
    },
    "reset": {
        "top": "reset_tb",
        "sources": ["rtl/testmode.sv", "benches/reset_tb.sv"],
        "plusargs": [],
        "inputs": [],
        "figure": "unknown_outputs",
    },
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")


class RunError(Exception):
    pass


# Read the one count that the bench printed as 'name = N'; any other figure line is an error
def figure_value(lines, name):
    values = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        if match.group(1) != name:
            raise RunError(f"unexpected figure line: {line.strip()}")
        if not re.fullmatch(r"\d+", match.group(2)):
            raise RunError(f"unreadable {name} line: {line.strip()}")
        values.append(int(match.group(2)))
    if not values:
        raise RunError(f"no '{name} = N' line, so the bench did not reach its end")
    if len(values) > 1:
        raise RunError(f"{len(values)} '{name}' lines where one was expected")
    return values[0]


def run_folder(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# Run a command, echo its output as it comes, and keep it in a log
def stream(command, log, tag):
    print(f"{tag}: {' '.join(str(part) for part in command)}", flush=True)
    lines = []
    with open(log, "w") as record:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, bufsize=1)
        for line in process.stdout:
            record.write(line)
            lines.append(line.rstrip("\n"))
            if not FIGURE_LINE.match(line):
                print(f"  {line.rstrip()}", flush=True)
        code = process.wait()
    if code != 0:
        raise RunError(f"{Path(command[0]).name} exited with {code} (log {log})")
    return lines


def run(bench):
    setup = BENCHES[bench]
    folder = run_folder(bench)

    # Check tools and inputs before compiling
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} not found on PATH")
    for path in setup["sources"] + setup["inputs"]:
        if not (ROOT / path).is_file():
            raise RunError(f"missing {path}")

    # Compile
    image = folder / f"{bench}.vvp"
    if image.exists():
        image.unlink()
    stream(["iverilog", "-g2012", "-o", str(image), "-s", setup["top"], *setup["sources"]],
           folder / f"{bench}_compile.log", bench)

    # Simulate; the bench prints its figure last, just before $finish
    lines = stream(["vvp", "-n", str(image), *setup["plusargs"]], folder / f"{bench}.log", bench)
    for line in lines:
        if line.startswith(("FATAL", "ERROR", "VVP ERROR")):
            raise RunError(f"the simulation reported: {line.strip()}")
    return setup["figure"], figure_value(lines, setup["figure"])


def main():
    parser = argparse.ArgumentParser(description="Compile and run a test-mode bench in Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args().bench
    try:
        name, value = run(bench)
    except RunError as error:
        print(f"{bench}: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
