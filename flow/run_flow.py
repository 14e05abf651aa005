#!/usr/bin/env python3
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "penflash_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LATCH_LIMITS = ROOT / "signoff" / "penflash_latch_row.toml"
LATCH_DELAY_ROWS = ("latch_delay", "latch_delay_slow")

# Timing of the routed database at both corners, with the flow's own extraction.
SLACK_QUERY = """\
define_corners {corners}
{liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {{{corners}}} {{
    puts "setup $corner [format %.4f [worst_slack -max -corner $corner]]"
    puts "hold $corner [format %.4f [worst_slack -min -corner $corner]]"
}}
"""


class FlowError(Exception):
    pass


# REPORTS
def corner_slacks(text):
    """{(check, corner): slack in ns} from the lines 'CHECK CORNER VALUE' of the slack query."""
    slacks = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in CHECKS or words[1] not in CORNERS:
            continue
        key = (words[0], words[1])
        if key in slacks:
            raise FlowError(f"{words[0]} slack at {words[1]} reported twice")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"unreadable {words[0]} slack at {words[1]}: '{words[2]}'") from None
        # OpenSTA gives a slack of about 1e30 where no path is timed.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no {words[0]} path timed at {words[1]}")
        slacks[key] = value
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def flow_variable(text, name):
    """The files that 'make print-NAME' gave for a variable of the flow."""
    values = [line.split(":", 1)[1].split() for line in text.splitlines() if line.startswith(f"{name}:")]
    if len(values) != 1 or not values[0]:
        raise FlowError(f"the flow gave no single value for {name}")
    return values[0]


def worst_slack(slacks, check):
    return min(slacks[(check, corner)] for corner in CORNERS)


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"missing report {path}") from None
    except json.JSONDecodeError as problem:
        raise FlowError(f"unreadable report {path}: {problem}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"unreadable report {path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number for {key}")
    return value


def route_violations(path):
    count = metric(read_metrics(path), "detailedroute__route__drc_errors", path)
    if count < 0 or count != int(count):
        raise FlowError(f"{path} gives {count} violations, not a count")
    return int(count)


def core_area(path):
    area = metric(read_metrics(path), "finish__design__core__area", path)
    if area <= 0:
        raise FlowError(f"{path} gives a core area of {area}")
    return area


def row_limit(rows, name, path):
    """The max of the row called name, in ns, from a configuration's [[spec]] rows in ps."""
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    if len(found) != 1:
        raise FlowError(f"{path} has {len(found)} rows called {name}, not one")
    limit, unit = metric(found[0], "max", f"{path}: row {name}"), found[0].get("unit")
    if limit <= 0:
        raise FlowError(f"{path}: row {name} has no positive max")
    if unit != "ps":
        raise FlowError(f"{path}: row {name} is in {unit!r}, not ps")
    return limit / 1000.0


def latch_delay(path=LATCH_LIMITS):
    """The latest latch decision after the clock edge that the thermometer inputs are timed for, in ns."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except FileNotFoundError:
        raise FlowError(f"missing configuration {path}") from None
    except tomllib.TOMLDecodeError as problem:
        raise FlowError(f"unreadable configuration {path}: {problem}") from None
    if not isinstance(rows, list):
        raise FlowError(f"{path} has no [[spec]] rows")
    return max(row_limit(rows, name, path) for name in LATCH_DELAY_ROWS)


# FLOW
def environment(folder):
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["TMPDIR"] = env.get("TMPDIR") or "/tmp"
    # KLayout and other tools of the flow write their settings under HOME, so an empty or
    # read-only HOME is replaced by a folder of the run.
    home = env.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        env["HOME"] = str(folder / "home")
        (folder / "home").mkdir(parents=True, exist_ok=True)
    return env


def run(command, log, env, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}\n{tail}")


def flow(folder):
    env = environment(folder)
    env["PENFLASH_LATCH_DELAY_NS"] = f"{latch_delay():.4f}"
    print(f"flow: thermometer inputs timed for a latch decision {env['PENFLASH_LATCH_DELAY_NS']} ns after the edge",
          file=sys.stderr)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = Path(env["FLOW_HOME"])
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
            f"FLOW_HOME={flow_home}"]
    run(make + ["finish"], folder / "flow.log", env)

    # SLACK AT BOTH CORNERS
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    run(make + ["-s"] + [f"print-{name}" for name in names], folder / "variables.log", env)
    variables = (folder / "variables.log").read_text()
    liberty = []
    for corner, name in zip(CORNERS, names):
        for library in flow_variable(variables, name):
            if not Path(library).is_file():
                raise FlowError(f"missing Liberty file {library}")
            liberty.append(f"read_liberty -corner {corner} {library}")
    query = SLACK_QUERY.format(corners=" ".join(CORNERS), liberty="\n".join(liberty), results=results,
                               sdc=ROOT / "flow" / f"{DESIGN}.sdc")
    (folder / "slack.tcl").write_text(query)
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(folder / "slack.tcl")],
        folder / "slack.log", env)

    slacks = corner_slacks((folder / "slack.log").read_text())
    return {
        "setup_slack_ns": f"{worst_slack(slacks, 'setup'):.3f}",
        "hold_slack_ns": f"{worst_slack(slacks, 'hold'):.3f}",
        "route_violations": str(route_violations(logs / "5_2_route.json")),
        "core_area_um2": f"{core_area(logs / '6_report.json'):.1f}",
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        figures = flow(folder)
    except (FlowError, OSError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
