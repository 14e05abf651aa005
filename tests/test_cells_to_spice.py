import pytest

import cells_to_spice

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def design(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "inner": {"bits": [4]}},
        "cells": cells,
    }}}


def test_ports_follow_the_kit_order():
    ports = cells_to_spice.kit_ports(KIT)
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3], "A": [2]}}}
    text = cells_to_spice.subcircuit(design(cells), "top", ports, "logic")
    assert ".subckt logic A Y VDDD VSSD" in text
    assert "x0 A VSSD VSSD VDDD VDDD Y sky130_fd_sc_hd__inv_1" in text


def test_an_unused_tie_output_gets_its_own_net():
    ports = cells_to_spice.kit_ports(KIT)
    cells = {"tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [2]}}}
    text = cells_to_spice.subcircuit(design(cells), "top", ports, "logic")
    assert "x0 VSSD VSSD VDDD VDDD A unused0_lo sky130_fd_sc_hd__conb_1" in text


def test_an_unknown_cell_fails():
    cells = {"u1": {"type": "nokit_inv", "connections": {"A": [2], "Y": [3]}}}
    with pytest.raises(ValueError):
        cells_to_spice.subcircuit(design(cells), "top", cells_to_spice.kit_ports(KIT), "logic")


def test_an_open_input_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3]}}}
    with pytest.raises(ValueError):
        cells_to_spice.subcircuit(design(cells), "top", cells_to_spice.kit_ports(KIT), "logic")


def test_a_constant_input_fails():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["0"], "Y": [3]}}}
    with pytest.raises(ValueError):
        cells_to_spice.subcircuit(design(cells), "top", cells_to_spice.kit_ports(KIT), "logic")
