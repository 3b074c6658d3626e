# ------------------------------------------------------------------------------
# test_seq_spice.py  Checks of the kit-cell SPICE writer
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cells_to_spice", ROOT / "rtl" / "cells_to_spice.py")
cells_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells_to_spice)

ORDERS = {"sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
          "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def netlist(**cells):
    ports = {"clk": {"direction": "input", "bits": [2]},
             "bus": {"direction": "input", "bits": [3, 4]},
             "q": {"direction": "output", "bits": [5]}}
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


FLOP = {"type": "sky130_fd_sc_hd__dfrtp_1",
        "connections": {"Q": [5], "D": [6], "CLK": [2], "RESET_B": ["1"]}}
GATE = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [6], "B": [4], "A": [3]}}
PORTS = ["VDD", "VSS", "clk", "bus0", "bus1", "q"]


def test_kit_pin_order_supplies_and_constants():
    lines = cells_to_spice.convert(netlist(a=FLOP, b=GATE), "top", ORDERS, "top_cells", PORTS)
    assert lines[0] == ".subckt top_cells VDD VSS clk bus0 bus1 q"
    assert lines[1] == "x0 clk n6 VDD VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1"
    assert lines[2] == "x1 bus0 bus1 VSS VSS VDD VDD n6 sky130_fd_sc_hd__nand2_1"
    assert lines[-1] == ".ends top_cells"


def test_vector_bits_in_order():
    swapped = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [6], "A": [4], "B": [3]}}
    lines = cells_to_spice.convert(netlist(a=FLOP, b=swapped), "top", ORDERS, "top_cells", PORTS)
    assert lines[2].startswith("x1 bus1 bus0 ")


@pytest.mark.parametrize("cells, ports, message", [
    ({"a": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {}}}, PORTS, "not in the kit"),
    ({"a": {**FLOP, "connections": {"Q": [5], "D": [6], "CLK": [2]}}}, PORTS, "not connected"),
    ({"a": {**FLOP, "connections": {**FLOP["connections"], "SET_B": [2]}}}, PORTS, "does not have"),
    ({"a": {**FLOP, "connections": {**FLOP["connections"], "D": ["x"]}}}, PORTS, "constant"),
    ({"a": FLOP}, PORTS[:-1], "mismatch"),
    ({"a": FLOP}, PORTS + ["spare"], "mismatch"),
])
def test_garbled_input_fails(cells, ports, message):
    with pytest.raises(ValueError, match=message):
        cells_to_spice.convert(netlist(**cells), "top", ORDERS, "top_cells", ports)


def test_port_sharing_a_net_fails():
    shared = netlist(a=FLOP)
    shared["modules"]["top"]["ports"]["q"]["bits"] = [2]
    with pytest.raises(ValueError, match="share one net"):
        cells_to_spice.convert(shared, "top", ORDERS, "top_cells", PORTS)
