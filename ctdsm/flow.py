# ----------------------------------------------------------------------
# flow.py              Decoder place and route through ORFS
# ----------------------------------------------------------------------
import math
import os
import shutil
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "decoder" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "decoder" / "base"
NETLIST = ROOT / "build" / "decoder" / "decoder.spice"

CORNERS = ("slow", "fast")

# OpenSTA reports an unconstrained corner as a slack of about 1e30 ns.
UNCONSTRAINED_NS = 1e6
KEPT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_buf_4")

# Clock tree synthesis adds its own buffers of the same cell under these
# prefixes. They are not hand-instantiated and are left out of the count.
CLOCK_TREE_PREFIXES = ("clkbuf_", "clkload")


class FlowError(Exception):
    pass


# ---- Parsers -----------------------------------------------------------
def parse_slacks(text):
    slacks = {}
    for corner, check, value in re.findall(
            r"^slack\s+(\w+)\s+(setup|hold)\s+(\S+)\s*$", text, re.M):
        try:
            slacks[(corner, check)] = float(value)
        except ValueError:
            raise FlowError(f"unparsed slack {value!r} at {corner} {check}")
        if not math.isfinite(slacks[(corner, check)]):
            raise FlowError(f"no finite slack at {corner} {check}")
        if abs(slacks[(corner, check)]) >= UNCONSTRAINED_NS:
            raise FlowError(f"no constrained path at {corner} {check}")
    missing = [f"{corner} {check}" for corner in CORNERS
               for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def parse_route_violations(text):
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("detailed route log gives no violation count")
    return int(counts[-1])


def count_spice_cells(text):
    counts = dict.fromkeys(KEPT_CELLS, 0)
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[-1] in counts:
            counts[fields[-1]] += 1
    return counts


def count_verilog_cells(text):
    counts = dict.fromkeys(KEPT_CELLS, 0)
    for cell, name in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", text, re.M):
        if cell in counts and not name.lstrip("\\").startswith(CLOCK_TREE_PREFIXES):
            counts[cell] += 1
    return counts


# ---- Flow --------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path.relative_to(ROOT)}")
    return path.read_text()


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    # Make is not told of every input here (SDC, hook scripts), so each
    # run starts from an empty work area.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={ROOT}/rtl/flow/config.mk",
               f"PROJECT_ROOT={ROOT}", f"WORK_HOME={WORK}", "NUM_CORES=2"]
    with open(WORK / "make.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise FlowError("ORFS flow failed, see build/flow/make.log")
    timing = subprocess.run(
        ["openroad", "-no_init", "-exit", str(ROOT / "rtl" / "flow" / "timing.tcl")],
        env={**os.environ, "RESULTS_DIR": str(RESULTS)},
        capture_output=True, text=True)
    (WORK / "timing.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode:
        raise FlowError("slack report failed, see build/flow/timing.log")
    return timing.stdout


def main():
    try:
        expected = count_spice_cells(read(NETLIST))
        slacks = parse_slacks(run_flow())
        violations = parse_route_violations(read(LOGS / "5_2_route.log"))
        routed = count_verilog_cells(read(RESULTS / "6_final.v"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (corner, check), value in sorted(slacks.items()):
        print(f"# {check} slack at {corner}: {value:.4f} ns")
    for cell in KEPT_CELLS:
        print(f"# {cell}: {routed[cell]} routed, {expected[cell]} in the netlist")
    if routed != expected or not all(expected.values()):
        print("flow: the routed netlist lost hand-instantiated cells", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
