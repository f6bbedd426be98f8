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


def test_cell_counts_leave_out_clock_tree():
    verilog = """\
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
 sg13g2_buf_4 dout_driver (.X(dout[1]),
 sg13g2_buf_4 \\line_driver[0].line_buffer  (.X(sel[0]),
 sg13g2_dfrbp_1 \\state_register[0].flop  (.RESET_B(net27),
 sg13g2_buf_1 input1 (.A(comp[0]),
"""
    assert flow.count_verilog_cells(verilog) == {"sg13g2_dfrbp_1": 1, "sg13g2_buf_4": 2}


def test_spice_cell_counts():
    spice = ("X0 a b DVDD DVSS sg13g2_buf_4\nX1 c d e f DVDD DVSS sg13g2_dfrbp_1\n"
             "X2 a b DVDD DVSS sg13g2_buf_4\nX3 a b DVDD DVSS sg13g2_inv_1\n")
    assert flow.count_spice_cells(spice) == {"sg13g2_dfrbp_1": 1, "sg13g2_buf_4": 2}
