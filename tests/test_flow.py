# ----------------------------------------------------------------------
# test_flow.py         Flow report parsers on known text
# ----------------------------------------------------------------------
import pytest

from ctdsm import flow

TIMING = """\
slack slow setup 0.9612
slack slow hold  0.2500
slack fast setup 3.1000
slack fast hold  -0.0400
"""


def test_slacks_known_answer():
    slacks = flow.parse_slacks(TIMING)
    assert slacks[("slow", "setup")] == 0.9612
    assert slacks[("fast", "hold")] == -0.04


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_slack_either_order(first, second):
    text = (f"slack slow setup {first}\nslack slow hold 1\n"
            f"slack fast setup {second}\nslack fast hold 1\n")
    assert flow.worst_slack(flow.parse_slacks(text), "setup") == 0.5


def test_negative_hold_is_worst():
    assert flow.worst_slack(flow.parse_slacks(TIMING), "hold") == -0.04


@pytest.mark.parametrize("text", ["", TIMING.replace("slack fast hold  -0.0400\n", ""),
                                  TIMING.replace("0.9612", "nan?"),
                                  TIMING.replace("0.9612", "nan"),
                                  TIMING.replace("0.9612", "1000000000000000019884624838656.0000")])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


def test_route_violations_last_iteration():
    log = ("[INFO DRT-0199]   Number of violations = 13.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.parse_route_violations(log) == 0
    assert flow.parse_route_violations(log.replace("= 0.", "= 2.")) == 2


def test_route_violations_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("[INFO DRT-0199]   Number of violations = .\n")


# ---- Cell lists ------------------------------------------------------
SPICE = """\
.SUBCKT decoder CLK RST_N DAC0 SEL0 DVDD DVSS
X0 SEL14 DVDD DVSS sg13g2_tielo
X1 1 COMP1 DVDD DVSS sg13g2_inv_1
X2 17 DAC0 CLK 14 RST_N DVDD DVSS sg13g2_dfrbp_1
X3 SEL0 17 DVDD DVSS sg13g2_buf_4
X4 DOUT1 DAC1 DVDD DVSS sg13g2_buf_4
V0 SEL0 SEL10 DC 0
.ENDS decoder
"""

ROUTED = """\
/* written by the flow */
module decoder (clk,
    rst_n,
    sel);
 input clk;
 output [23:0] sel;
 wire \\state_register[0].q ;

 sg13g2_tielo _32_ (.L_LO(sel[4]));
 sg13g2_inv_1 _14_ (.A(comp[1]),
    .Y(_03_));
 sg13g2_dfrbp_1 \\state_register[0].flop  (.CLK(clknet_0_clk),
    .Q(\\state_register[0].q ));
 sg13g2_buf_4 \\line_driver[0].line_buffer  (.X(sel[0]),
    .A(\\state_register[0].q ));
 sg13g2_buf_4 dout_driver (.X(dout[1]),
    .A(\\state_register[1].qn ));
 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_8 FILLER_1_0 ();
 sg13g2_antennanp ANTENNA_1 (.A(sel[0]));
 assign sel[10] = sel[0];
endmodule
"""

EXPECTED = {"sg13g2_tielo": 1, "sg13g2_inv_1": 1, "sg13g2_dfrbp_1": 1, "sg13g2_buf_4": 2}


def test_cell_lists_known_answer():
    routed, clock_tree = flow.verilog_cells(ROUTED)
    assert routed == EXPECTED
    assert clock_tree == {"sg13g2_buf_4": 1, "sg13g2_inv_1": 1}
    assert flow.spice_cells(SPICE) == EXPECTED
    assert flow.cell_differences(routed, flow.spice_cells(SPICE)) == {}


def test_clock_tree_cells_differ():
    routed, clock_tree = flow.verilog_cells(ROUTED)
    assert flow.cell_differences(routed, flow.spice_cells(SPICE), clock_tree) == {
        "sg13g2_buf_4": (3, 2), "sg13g2_inv_1": (2, 1)}


def test_extra_routed_cell_differs():
    extra = ROUTED.replace("endmodule", " sg13g2_buf_1 input1 (.A(comp[0]),\n    .X(net1));\nendmodule")
    routed, _ = flow.verilog_cells(extra)
    assert flow.cell_differences(routed, flow.spice_cells(SPICE)) == {"sg13g2_buf_1": (1, 0)}


def test_missing_routed_cell_differs():
    missing = ROUTED.replace(" sg13g2_buf_4 dout_driver (.X(dout[1]),\n    .A(\\state_register[1].qn ));\n", "")
    routed, _ = flow.verilog_cells(missing)
    assert flow.cell_differences(routed, flow.spice_cells(SPICE)) == {"sg13g2_buf_4": (1, 2)}


def test_resized_cell_differs():
    resized = ROUTED.replace("sg13g2_inv_1 _14_", "sg13g2_inv_2 _14_")
    routed, _ = flow.verilog_cells(resized)
    assert flow.cell_differences(routed, flow.spice_cells(SPICE)) == {
        "sg13g2_inv_1": (0, 1), "sg13g2_inv_2": (1, 0)}


@pytest.mark.parametrize("text", ["", "module decoder (clk);\n",
                                  ROUTED.replace("endmodule", ""),
                                  ROUTED.replace(" (.L_LO(sel[4]));", " .L_LO(sel[4]);"),
                                  ROUTED.replace("sg13g2_tielo _32_", "sg13g2_tielo _32_;"),
                                  "module decoder (clk);\n input clk;\nendmodule\n",
                                  ROUTED.replace("module decoder", "module counter")])
def test_garbled_routed_netlist_fails(text):
    with pytest.raises(flow.FlowError):
        flow.verilog_cells(text)


@pytest.mark.parametrize("text", ["", SPICE.replace(".SUBCKT decoder", ".SUBCKT matrix"),
                                  ".SUBCKT decoder CLK\n.ENDS decoder\n",
                                  SPICE.replace("X1 1 COMP1 DVDD DVSS sg13g2_inv_1", "X1 sg13g2_inv_1")])
def test_garbled_gate_netlist_fails(text):
    with pytest.raises(flow.FlowError):
        flow.spice_cells(text)


def test_missing_file_fails():
    with pytest.raises(flow.FlowError):
        flow.read(flow.RESULTS / "missing_6_final.v")


def test_flow_netlist_matches_spice():
    decoder = flow.ROOT / "build" / "decoder"
    routed, clock_tree = flow.verilog_cells(flow.read(decoder / "decoder.v"))
    assert not clock_tree
    assert flow.cell_differences(routed, flow.spice_cells(flow.read(decoder / "decoder.spice"))) == {}
