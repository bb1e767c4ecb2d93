import json
import math
import os
import re
import shutil
import subprocess

ROOT = os.getcwd()
RUN = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow_bench"))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("ihp-sg13g2", "gr_sar", "base")
RESULTS = os.path.join(WORK, "results", STAGE)
LOGS = os.path.join(WORK, "logs", STAGE)
LIBRARY = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|inf|-inf|nan)\s*$", re.MULTILINE)


def run(name, command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    output = result.stdout + result.stderr
    with open(os.path.join(RUN, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise SystemExit(f"flow: {name} failed, see {name}.log\n{output[-3000:]}")
    return output


def metric(path, key):
    try:
        with open(path) as handle:
            return json.load(handle)[key]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"flow: no {key} in {path}: {error}")


def finite(value, what):
    number = float(value)
    if not math.isfinite(number):
        raise SystemExit(f"flow: {what} is {value}, so no path was timed")
    return number


# TOOLS
for tool in ("make", "openroad", "yosys"):
    if shutil.which(tool) is None:
        raise SystemExit(f"flow: {tool} is not installed")
if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
    raise SystemExit(f"flow: no ORFS Makefile under {FLOW_HOME}")
os.makedirs(RUN, exist_ok=True)

# STOCK FLOW
# Every run starts from an empty folder, because ORFS would keep stages built from an older RTL.
shutil.rmtree(WORK, ignore_errors=True)
run("orfs", ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}",
             f"NUM_CORES={THREADS}", "finish"])
for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
    if not os.path.isfile(os.path.join(RESULTS, name)):
        raise SystemExit(f"flow: the flow wrote no {name}")

# ROUTE VIOLATIONS
route = os.path.join(LOGS, "5_2_route.json")
drc = int(metric(route, "detailedroute__route__drc_errors"))
antenna = int(metric(route, "detailedroute__antenna__violating__nets"))

# SLACK, ONE CORNER A SESSION
slack = {}
for corner, library in CORNERS.items():
    environment = dict(os.environ,
                       SLACK_LIBERTY=os.path.join(LIBRARY, library),
                       SLACK_RESULTS=RESULTS,
                       SLACK_SDC=os.path.join(ROOT, "flow", "constraint.sdc"),
                       SLACK_REPORT=os.path.join(RUN, f"paths_{corner}"))
    output = run(f"slack_{corner}", ["openroad", "-exit", "-no_init", "-threads", "1",
                                     os.path.join(ROOT, "flow", "slack.tcl")], env=environment)
    figures = dict(FIGURE.findall(output))
    missing = {"registers", "setup_slack_ns", "hold_slack_ns"} - set(figures)
    if missing:
        raise SystemExit(f"flow: STA at {corner} printed no {', '.join(sorted(missing))}")
    if int(figures["registers"]) == 0:
        raise SystemExit(f"flow: STA at {corner} found no registers")
    slack[corner] = (finite(figures["setup_slack_ns"], f"setup slack at {corner}"),
                     finite(figures["hold_slack_ns"], f"hold slack at {corner}"))

print(f"drc_errors {drc}, antenna_nets {antenna}")
print(f"route_violations = {drc + antenna}")
for corner, (setup, hold) in slack.items():
    print(f"setup_slack_{corner}_ns = {setup:.4f}")
    print(f"hold_slack_{corner}_ns = {hold:.4f}")
