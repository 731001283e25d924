#!/usr/bin/env python3
# Test-mode flow and timing

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "testmode.sdc"
CORNERS = ("slow", "fast")
GROUPS = ("clk", "asynchronous")
NUM_CORES = 2

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]

# Derate here as well, so that the figures hold whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Stop on unclocked or unconstrained endpoints
if {{![check_setup -verbose]}} {{
  puts "sta: check_setup found problems"
  exit 1
}}
report_parasitic_annotation -report_unannotated

# Worst slack of each group, recovery and removal included
foreach group {{{groups}}} {{
  if {{[lsearch -exact [sta::path_group_names] $group] < 0}} {{
    puts "sta: no path group $group"
    exit 1
  }}
  foreach delay {{max min}} {{
    foreach end [find_timing_paths -path_delay $delay -path_group $group] {{
      puts "slack $delay $group [get_property $end slack] [get_full_name [get_property $end endpoint]]"
    }}
  }}
}}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
"""


class FlowError(Exception):
    pass


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()


def make_command(flow_home, work, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}", *targets]


def step_name(line):
    """The flow step that a line of make's output starts, or None."""
    if match := re.search(r"scripts/flow\.sh (\S+)", line):
        return match[1]
    if match := re.search(r"scripts/synth\.sh \S+ \S*/(\S+)\.log", line):
        return match[1]
    if "klayout.sh" in line:
        return "klayout " + ("drc" if "in_gds=" in line else "stream")
    return None


def run_logged(command, folder, log):
    """Run a command in folder, keep its output in log, and print the steps as they start."""
    last = None
    with open(log, "a") as out, subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                 text=True, errors="replace") as process:
        for line in process.stdout:
            out.write(line)
            if (name := step_name(line)) and name != last:
                print(f"flow: {name}", flush=True)
                last = name
    if process.returncode != 0:
        raise FlowError(f"'{' '.join(command[:1] + command[-1:])}' exited with {process.returncode}; see {log}")


def make_variables(flow_home, work, names):
    done = subprocess.run(make_command(flow_home, work, *(f"print-{name}" for name in names)), cwd=work,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"make could not read the flow's variables: {done.stderr.strip()[-300:]}")
    found = dict(re.findall(r"(?m)^(\w+): (.*)$", done.stdout))
    if missing := [name for name in names if not found.get(name, "").strip()]:
        raise FlowError(f"the flow left {', '.join(missing)} empty")
    return {name: found[name].strip() for name in names}


def need(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return Path(path)


def route_violations(text):
    """Violations in the detailed router's DRC report."""
    return len(re.findall(r"(?m)^violation type:", text))


def metric(metrics, name):
    value = metrics.get(name)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"the flow's metric {name} is {value!r}, not a number")
    return value


def klayout_markers(text):
    """The count that the flow's drc target writes."""
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise FlowError(f"the KLayout DRC count reads {text.strip()!r}")
    return int(text)


def parse_slacks(text):
    """{(max or min, group): worst slack in ns} from the STA's 'slack' lines."""
    worst = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        words = line.split()
        if len(words) != 5 or words[1] not in ("max", "min"):
            raise FlowError(f"unparsed STA line: {line}")
        try:
            slack = float(words[3])
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowError(f"unparsed STA line: {line}")
        key = (words[1], words[2])
        worst[key] = min(worst.get(key, slack), slack)
    return worst


def corner_slacks(text, corner):
    worst = parse_slacks(text)
    if missing := [f"{delay} {group}" for group in GROUPS for delay in ("max", "min") if (delay, group) not in worst]:
        raise FlowError(f"STA at the {corner} corner gave no slack for {', '.join(missing)}")
    return worst


def time_corner(work, corner, liberty, results):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=need(results / "6_final.odb"), spef=need(results / "6_final.spef"),
                                        sdc=SDC, groups=" ".join(GROUPS)))
    log = work / f"sta_{corner}.log"
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)], cwd=work,
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(\[ERROR|Error)", done.stdout + done.stderr):
        raise FlowError(f"STA at the {corner} corner failed; see {log}")
    return corner_slacks(done.stdout, corner)


def main():
    started = time.monotonic()
    if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = run_folder()
    work.mkdir(parents=True, exist_ok=True)

    # Start from an empty flow
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    log = work / "flow.log"
    log.write_text("")
    print(f"flow: running the stock flow in {work}, {NUM_CORES} cores", flush=True)

    # Build, then the platform's KLayout DRC
    run_logged(make_command(flow_home, work), work, log)
    run_logged(make_command(flow_home, work, "drc"), work, log)
    print(f"flow: flow and DRC took {time.monotonic() - started:.0f} s", flush=True)

    folders = make_variables(flow_home, work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results, reports, logs = (Path(folders[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # Count violations
    route_metrics = json.loads(need(logs / "5_2_route.json").read_text())
    route_drc = route_violations(need(reports / "5_route_drc.rpt").read_text())
    if route_drc != metric(route_metrics, "detailedroute__route__drc_errors"):
        raise FlowError(f"the router's DRC report lists {route_drc} violations and its metric "
                        f"{metric(route_metrics, 'detailedroute__route__drc_errors')}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__pins")
    antenna_nets = metric(route_metrics, "detailedroute__antenna__violating__nets")
    if (antenna == 0) != (antenna_nets == 0):
        raise FlowError(f"the antenna check gives {antenna} pins on {antenna_nets} nets")
    klayout = klayout_markers(need(reports / "6_drc_count.rpt").read_text())

    # Time each corner in a session of its own
    slacks = {}
    for corner in CORNERS:
        liberty = folders[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES should name one Liberty file: {liberty}")
        print(f"flow: STA at the {corner} corner with {Path(liberty[0]).name}", flush=True)
        slacks[corner] = time_corner(work, corner, need(liberty[0]), results)
        for (delay, group), slack in sorted(slacks[corner].items()):
            print(f"flow: {corner} {'setup' if delay == 'max' else 'hold'} {group} slack {slack:.3f} ns", flush=True)

    # The stock flow's own last figures, for comparison
    final = json.loads(need(logs / "6_report.json").read_text())
    stock_setup = metric(final, "finish__timing__setup__ws")
    stock_hold = metric(final, "finish__timing__hold__ws")

    setup = min(slack for corner in CORNERS for (delay, _), slack in slacks[corner].items() if delay == "max")
    hold = min(slack for corner in CORNERS for (delay, _), slack in slacks[corner].items() if delay == "min")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route_drc + antenna + klayout}")
    print(f"route_drc_violations = {route_drc}")
    print(f"antenna_violations = {antenna}")
    print(f"klayout_drc_violations = {klayout}")
    for corner in CORNERS:
        for group in GROUPS:
            name = "clk" if group == "clk" else "async"
            print(f"setup_slack_{corner}_{name}_ns = {slacks[corner]['max', group]:.4f}")
            print(f"hold_slack_{corner}_{name}_ns = {slacks[corner]['min', group]:.4f}")
    print(f"stock_setup_slack_ns = {stock_setup:.4f}")
    print(f"stock_hold_slack_ns = {stock_hold:.4f}")
    print(f"flow: done in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
