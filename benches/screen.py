#!/usr/bin/env python3
"""Test-mode screen of defective dies"""

import argparse
import datetime
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFECTS = ROOT / "tests" / "screen"
WORK = ROOT / "build" / "screen"
CORNERS = ("typical", "slow", "fast")

# Pass window of the count, as the datasheet gives it
WIN_LO = 85
WIN_HI = 105

# The co-simulation ends 37 us after its first EN, so a PG that has not risen by then means a count past 370
STOP_CYCLES = 370

COPY_EXCLUDE = ("build", ".git", "__pycache__", ".pytest_cache")


def log(message):
    print(f"screen: {message}", flush=True)


def copy_tree(destination):
    """Copy the project's sources, without the build, to destination."""
    if destination.exists():
        shutil.rmtree(destination)
    shutil.copytree(ROOT, destination, ignore=shutil.ignore_patterns(*COPY_EXCLUDE))


def run(command, folder, output):
    with open(output, "w") as stream:
        return subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode


def first_lines(patch):
    """The patch's description, up to its first diff header."""
    lines = []
    for line in patch.read_text().splitlines():
        if line.startswith("--- "):
            break
        lines.append(line)
    return " ".join(line.strip() for line in lines if line.strip())


def read_start(log_text):
    """Count and power-good time of the first start from a cosim run log, or why there is none."""
    if re.search(r"^\s*meas tran t_pg .*failed", log_text, re.M):
        return {"count": None, "pg_us": None, "note": f"PG never rose, so the count passes {STOP_CYCLES}"}
    count = re.search(r"^count_1 = ([0-9.eE+-]+)", log_text, re.M)
    pg_us = re.search(r"^pg_us_1 = ([0-9.eE+-]+)", log_text, re.M)
    if count and pg_us:
        return {"count": int(round(float(count.group(1)))), "pg_us": float(pg_us.group(1)), "note": ""}
    return None


def screen_die(name, patch):
    """Build one die, defective when a patch is given, and run the co-simulation at every corner."""
    folder = WORK / name
    source = folder / "src"
    folder.mkdir(parents=True, exist_ok=True)
    log(f"{name}: copying the project")
    copy_tree(source)
    if patch is not None:
        if run(["patch", "-p1", "--forward", "-i", str(patch)], source, folder / "patch.log") != 0:
            raise RuntimeError(f"{name}: the patch does not apply (see {folder / 'patch.log'})")
    log(f"{name}: building")
    if run(["make", "all"], source, folder / "make.log") != 0:
        raise RuntimeError(f"{name}: make failed (see {folder / 'make.log'})")
    log(f"{name}: co-simulating at {', '.join(CORNERS)}")
    out = source / "build" / "signoff" / "screen"
    run(["signoff", "sim", "signoff/jars.toml", "cosim", "--corner", ",".join(CORNERS), "-j", str(len(CORNERS)),
         "--out", str(out)], source, folder / "signoff.log")
    results = {}
    for corner in CORNERS:
        logs = sorted((out / "spec" / "cosim").glob(f"{corner}_*/run.log"))
        if len(logs) != 1:
            raise RuntimeError(f"{name}: expected one cosim run at {corner}, found {len(logs)}")
        found = read_start(logs[0].read_text(errors="replace"))
        if found is None:
            raise RuntimeError(f"{name}: the cosim run at {corner} ended without a count (see {logs[0]})")
        results[corner] = found
    log(f"{name}: done")
    return results


def verdict(found):
    if found["count"] is None:
        return "FAIL"
    return "PASS" if WIN_LO <= found["count"] <= WIN_HI else "FAIL"


def report(results, descriptions, path, started, finished):
    good = results["good"]
    lines = [
        f"# Test-mode screen, {datetime.date.today().isoformat()}",
        "",
        "Command: `make screen` (benches/screen.py). Each die is a copy of the project's sources with one defect "
        "patch from tests/screen applied (none for the good die), rebuilt with `make all` (netlist, drawn core and "
        "logic), and run through the co-simulation bench, `signoff sim signoff/jars.toml cosim` at the typical, slow "
        "and fast corners, with TEST high and the test load as the only load. The count is that of the first start "
        "from a discharged circuit (EN at 1 us). PASS follows the datasheet's window of "
        f"{WIN_LO} to {WIN_HI} cycles: the die passes when PG rose and the count lies in the window. "
        f"Wall time {(datetime.datetime.fromisoformat(finished) - started).total_seconds() / 60:.0f} min.",
        "",
        "| Die | " + " | ".join(f"{corner} count | {corner} PG (us) | {corner}" for corner in CORNERS) + " | Caught |",
        "|---|" + "---|---|---|" * len(CORNERS) + "---|",
    ]
    for name, found in results.items():
        cells = []
        for corner in CORNERS:
            entry = found[corner]
            count = "none" if entry["count"] is None else str(entry["count"])
            pg = "never" if entry["pg_us"] is None else f"{entry['pg_us']:.3f}"
            cells += [count, pg, verdict(entry)]
        caught = "" if name == "good" else ("yes" if any(verdict(found[c]) == "FAIL" for c in CORNERS) else "no, a miss")
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {caught} |")
    lines += ["", "## Defects", ""]
    for name, text in descriptions.items():
        if name == "design":
            lines.insert(4, f"The design screened is commit {text}.")
            lines.insert(5, "")
            continue
        lines.append(f"- {name}: {text}")
    lines += ["", "## Notes", ""]
    for name, found in results.items():
        for corner in CORNERS:
            if found[corner]["note"]:
                lines.append(f"- {name} at {corner}: {found[corner]['note']}.")
    misses = [name for name, found in results.items()
              if name != "good" and all(verdict(found[c]) == "PASS" for c in CORNERS)]
    if any(verdict(good[c]) == "FAIL" for c in CORNERS):
        lines.append("- The good die fails the window at a corner, so the window is wrong for this design.")
    lines.append(f"- Defects that pass at every corner (misses): {', '.join(misses) if misses else 'none'}.")
    path.write_text("\n".join(lines) + "\n")
    log(f"wrote {path}")


def main():
    global CORNERS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="dies built and simulated at once")
    parser.add_argument("--only", nargs="*", help="defect names to run, besides the good die")
    parser.add_argument("--corners", default="typical,slow,fast", help="corners to run, with commas between them")
    parser.add_argument("--report", default=str(ROOT / "runs" / f"screen-{datetime.date.today().isoformat()}.md"))
    parser.add_argument("--report-only", action="store_true", help="write the report again from the last run's results")
    args = parser.parse_args()
    cache = WORK / "results.json"
    CORNERS = tuple(args.corners.split(","))

    if args.report_only:
        if not cache.is_file():
            sys.exit(f"screen: no results in {cache}; run the screen first")
        saved = json.loads(cache.read_text())
        report(saved["results"], saved["descriptions"], Path(args.report),
               datetime.datetime.fromisoformat(saved["started"]), saved["finished"])
        return

    for tool in ("signoff", "ngspice", "iverilog", "magic", "patch", "make"):
        if shutil.which(tool) is None:
            sys.exit(f"screen: {tool} is not on PATH")
    patches = sorted(DEFECTS.glob("*.patch"))
    if args.only:
        patches = [patch for patch in patches if patch.stem in args.only]
    if not patches:
        sys.exit("screen: no defect patches found in tests/screen")
    started = datetime.datetime.now()
    WORK.mkdir(parents=True, exist_ok=True)

    dies = {"good": None, **{patch.stem: patch for patch in patches}}
    descriptions = {patch.stem: first_lines(patch) for patch in patches}
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(screen_die, name, patch) for name, patch in dies.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            log(f"FAILED: {failure}")
        sys.exit(1)
    finished = datetime.datetime.now().isoformat()
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    descriptions = {"design": commit, **descriptions}
    cache.write_text(json.dumps({"results": results, "descriptions": descriptions,
                                 "started": started.isoformat(), "finished": finished}, indent=1))
    report(results, descriptions, Path(args.report), started, finished)


if __name__ == "__main__":
    main()
