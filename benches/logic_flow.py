import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_TCL = ROOT / "flow" / "final_corner.tcl"
CORNERS = ("slow", "fast")
FINAL_FILES = ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v", "6_final.gds")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---- PARSERS ----

def one_line(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def parse_corner_report(text):
    """Figures of one corner's report, written by flow/final_corner.tcl."""
    corner = one_line(text, r"^corner (\S+)\s*$", "corner name")
    setup = one_line(text, r"^worst slack max (\S+)\s*$", f"{corner} setup slack")
    hold = one_line(text, r"^worst slack min (\S+)\s*$", f"{corner} hold slack")
    drc = one_line(text, r"^drc markers (\S+)\s*$", f"{corner} DRC markers")
    antenna = one_line(text, r"^antenna violations (\S+)\s*$", f"{corner} antenna violations")
    return {
        "corner": corner,
        "setup": number(setup, f"{corner} setup slack"),
        "hold": number(hold, f"{corner} hold slack"),
        "drc": count(drc, f"{corner} DRC markers"),
        "antenna": count(antenna, f"{corner} antenna violations"),
    }


def number(word, what):
    # OpenSTA prints INF where nothing is timed, which is no slack at all
    if not re.fullmatch(NUMBER, word):
        raise FlowError(f"{what}: '{word}' is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{word}' is not finite")
    return value


def count(word, what):
    if not re.fullmatch(r"\d+", word):
        raise FlowError(f"{what}: '{word}' is not a count")
    return int(word)


def worst(per_corner):
    """The least value and its corner."""
    if not per_corner:
        raise FlowError("no corner to take the worst of")
    corner = min(per_corner, key=lambda name: per_corner[name])
    return corner, per_corner[corner]


def parse_metrics(text):
    """Cell count and area of the finished block from the final stage's metrics (6_report.json)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as e:
        raise FlowError(f"final metrics: {e}") from None
    figures = {}
    for key, name in (("finish__design__instance__count__stdcell", "cells"),
                      ("finish__design__instance__area__stdcell", "area_um2")):
        if key not in metrics:
            raise FlowError(f"final metrics: {key} missing")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"final metrics: {key} = {value!r} is not a number")
        figures[name] = value
    return figures


def combine(reports):
    """Bench figures from the corner reports: the worst of the slow and fast corners."""
    by_corner = {report["corner"]: report for report in reports}
    if sorted(by_corner) != sorted(CORNERS):
        raise FlowError(f"corner reports for {sorted(by_corner)}, expected {sorted(CORNERS)}")
    routed = {(report["drc"], report["antenna"]) for report in reports}
    if len(routed) != 1:
        raise FlowError(f"the corner sessions disagree on the routed block's violations: {sorted(routed)}")
    drc, antenna = routed.pop()
    figures = {}
    for check in ("setup", "hold"):
        values = {corner: by_corner[corner][check] for corner in CORNERS}
        figures[f"{check}_slack_ns"] = worst(values)[1]
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = values[corner]
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna
    figures["violations"] = drc + antenna
    return figures


# ---- RUNS ----

def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")


def flow_variables(flow_home, work, names):
    command = ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print- exited with {result.returncode}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no {name}")
    return values


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if shutil.which("make") is None:
        raise FlowError("make is not on the path")
    if not (ROOT / "rtl" / "selftest.sv").is_file():
        raise FlowError("rtl/selftest.sv is missing")

    # FLOW
    # A folder left from an earlier run would let make skip stages.
    work = run_dir / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start_cpu = os.times()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
        run_dir / "flow.log", work)

    paths = flow_variables(flow_home, work, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OPENROAD_EXE",
                                             "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(paths["RESULTS_DIR"])
    final = [results / name for name in FINAL_FILES]
    final += [Path(paths["LOG_DIR"]) / "6_report.json", Path(paths["REPORTS_DIR"]) / "6_finish.rpt"]
    for path in final:
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")

    # CORNERS
    reports = []
    for corner in CORNERS:
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner}: expected one Liberty file, the flow lists {libraries}")
        report = run_dir / f"final_{corner}.rpt"
        env = dict(os.environ, LOGIC_CORNER=corner, LOGIC_LIBERTY=libraries[0],
                   LOGIC_RESULTS=str(results), LOGIC_REPORT=str(report))
        run([paths["OPENROAD_EXE"], "-exit", "-no_init", "-no_splash", "-threads", "1", str(CORNER_TCL)],
            run_dir / f"final_{corner}.log", run_dir, env)
        if not report.is_file():
            raise FlowError(f"{corner}: no report {report}")
        reports.append(parse_corner_report(report.read_text()))

    figures = combine(reports)
    figures.update(parse_metrics((Path(paths["LOG_DIR"]) / "6_report.json").read_text()))
    used = os.times()
    figures["cpu_s"] = (used.children_user - start_cpu.children_user
                        + used.children_system - start_cpu.children_system)

    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                 "drc_violations", "antenna_violations", "cells", "area_um2", "cpu_s",
                 "setup_slack_ns", "hold_slack_ns", "violations"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as e:
        print(f"logic_flow: {e}", file=sys.stderr)
        sys.exit(1)
