# ----------------------------------------------------------------------
# flow.py              Decoder place and route through ORFS
# ----------------------------------------------------------------------
import math
import os
import shutil
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "decoder" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "decoder" / "base"
NETLIST = ROOT / "build" / "decoder" / "decoder.spice"
FLOW_NETLIST = ROOT / "build" / "decoder" / "decoder.v"

CORNERS = ("slow", "fast")

# OpenSTA reports an unconstrained corner as a slack of about 1e30 ns.
UNCONSTRAINED_NS = 1e6

# ---- Cells outside the comparison --------------------------------------
# Layout cells without logic. The platform has no tap cell, but one would
# be left out as well.
PHYSICAL_CELLS = re.compile(r"sg13g2_(fill|decap|antenna|tap)\w*")

# Clock tree synthesis names its buffers, delay buffers and dummy loads
# with these prefixes. The clock net is skipped, so none is expected. Any
# that appear are reported apart and still count as a difference, because
# the transistor benches do not simulate them.
CLOCK_TREE_PREFIXES = ("clkbuf_", "clkload", "delaybuf_")

DECLARATIONS = ("input", "output", "inout", "wire", "assign", "supply0", "supply1")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\S")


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


def spice_cells(text):
    if not re.search(r"^\.SUBCKT\s+decoder\s", text, re.M | re.I):
        raise FlowError("no decoder subcircuit in the gate netlist")
    cells = Counter()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            if len(fields) < 3:
                raise FlowError(f"unparsed instance {line!r} in the gate netlist")
            cells[fields[-1]] += 1
    if not cells:
        raise FlowError("no cell in the gate netlist")
    return cells


def verilog_cells(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = TOKEN.findall(text)
    if tokens[:2] != ["module", "decoder"] or tokens[-1:] != ["endmodule"]:
        raise FlowError("Verilog netlist is not one decoder module")

    statements = [[]]
    for token in tokens[:-1]:
        if token == ";":
            statements.append([])
        else:
            statements[-1].append(token)
    if statements[-1]:
        raise FlowError("Verilog netlist ends inside a statement")

    cells, clock_tree = Counter(), Counter()
    for statement in statements[1:-1]:
        if statement and statement[0] in DECLARATIONS:
            continue
        if (len(statement) < 3 or statement[2] != "("
                or not re.fullmatch(r"[A-Za-z_]\w*", statement[0])):
            raise FlowError("unparsed statement in the Verilog netlist: "
                            + " ".join(statement)[:80])
        cell, name = statement[0], statement[1].lstrip("\\")
        if PHYSICAL_CELLS.fullmatch(cell):
            continue
        if name.startswith(CLOCK_TREE_PREFIXES):
            clock_tree[cell] += 1
        else:
            cells[cell] += 1
    if not cells:
        raise FlowError("no cell in the Verilog netlist")
    return cells, clock_tree


def cell_differences(routed, expected, clock_tree=None):
    routed = routed + (clock_tree or Counter())
    return {cell: (routed[cell], expected[cell])
            for cell in sorted(routed.keys() | expected.keys())
            if routed[cell] != expected[cell]}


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
        expected = spice_cells(read(NETLIST))
        placed, _ = verilog_cells(read(FLOW_NETLIST))
        if cell_differences(placed, expected):
            raise FlowError("build/decoder/decoder.v and decoder.spice hold other cells")
        slacks = parse_slacks(run_flow())
        violations = parse_route_violations(read(LOGS / "5_2_route.log"))
        routed, clock_tree = verilog_cells(read(RESULTS / "6_final.v"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (corner, check), value in sorted(slacks.items()):
        print(f"# {check} slack at {corner}: {value:.4f} ns")
    for cell in sorted(routed.keys() | expected.keys()):
        print(f"# {cell}: {routed[cell]} routed, {expected[cell]} in the netlist")
    print(f"# clock tree cells added: {sum(clock_tree.values())}")
    differences = cell_differences(routed, expected, clock_tree)
    if differences:
        listed = ", ".join(f"{cell} {count} against {netlist}"
                           for cell, (count, netlist) in differences.items())
        print(f"flow: the routed cells differ from the gate netlist: {listed}",
              file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
