import importlib.util
from pathlib import Path

import pytest

from kutpulse import flow

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cells_spice", ROOT / "flow" / "cells_spice.py")
cells_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells_spice)

PORTS = {"sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
         "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]}

NETLIST = r"""
 sky130_fd_sc_hd__dfxtp_1 \pd_chain[1]$_DFF_P_  (.D(net11),
    .Q(\pd_chain[1] ),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 \tie  (.LO(mask[2]));
"""


def test_cells_become_kit_calls_with_supplies_and_pins():
    lines = cells_spice.convert(NETLIST, PORTS)
    assert lines == ["x1 CLK n_net11 VSS VSS VDD VDD n_pd_chain_1_ sky130_fd_sc_hd__dfxtp_1",
                     "x2 VSS VSS VDD VDD nc_2_HI MASK2 sky130_fd_sc_hd__conb_1"]


def test_unknown_cell_fails():
    with pytest.raises(SystemExit):
        cells_spice.convert(" sky130_fd_sc_hd__nokit_1 u1 (.A(a));", PORTS)


def test_empty_netlist_fails():
    with pytest.raises(SystemExit):
        cells_spice.convert("module sequencer; endmodule", PORTS)


def test_report_reads_the_last_value():
    text = "setup_slack_slow = 1.5\nsetup_slack_slow = -0.25\n"
    assert flow.last_number(text, r"setup_slack_slow = (-?[\d.]+)", "setup") == -0.25


def test_missing_report_line_fails():
    with pytest.raises(flow.FlowError):
        flow.last_number("hold_slack_fast = 0.1", r"setup_slack_fast = (-?[\d.]+)", "setup slack")
