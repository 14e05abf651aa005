import re
from pathlib import Path

import pytest

import cells_to_spice

ROOT = Path(__file__).resolve().parent.parent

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


def test_a_bus_is_expanded_bit_by_bit_in_port_order():
    ports = cells_to_spice.kit_ports(KIT)
    bus = {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "word": {"direction": "input", "bits": [5, 6, 7]},
                  "y": {"direction": "output", "bits": [3]}},
        "netnames": {},
        "cells": {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [7], "Y": [3]}}},
    }}}
    text = cells_to_spice.subcircuit(bus, "top", ports, "logic")
    assert ".subckt logic CLK WORD0 WORD1 WORD2 Y VDDD VSSD" in text
    assert "x0 WORD2 VSSD VSSD VDDD VDDD Y sky130_fd_sc_hd__inv_1" in text


# THE PD DECK ON THE SYNTHESISED LOGIC

def deck_instance(text, name):
    """Nodes and subcircuit of an instance in a SPICE deck, with its continuation lines."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == [name]:
            words = line.split()[1:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                words += following[1:].split()
            return words[:-1], words[-1]
    pytest.fail(f"no instance {name}")


def test_the_pd_deck_connects_every_logic_pin_in_order():
    cells = ROOT / "build" / "rtl" / "penflash_logic_cells.spice"
    if not cells.exists():
        pytest.fail(f"{cells} is missing; run make synth")
    pins = re.search(r"^\.subckt penflash_logic_cells (.*)$", cells.read_text(), re.MULTILINE).group(1).split()
    deck = (ROOT / "bench" / "pd.sp").read_text()
    nodes, subckt = deck_instance(deck, "xlogic")
    assert subckt == "penflash_logic_cells"
    latches = ["tm8"] + [f"t{level}" for level in range(15)] + ["tp8"]
    expected = {"CLK": "clki", "PD": "pd", "OVR": "ovr", "VALID": "valid", "VDDD": "vddd", "VSSD": "vssd"}
    expected.update({f"THERMOMETER{bit}": latch for bit, latch in enumerate(latches)})
    expected.update({f"CODE{bit}": f"code{bit}" for bit in range(4)})
    assert dict(zip(pins, nodes)) == expected and len(nodes) == len(pins)
    for output in ("code0", "code1", "code2", "code3", "ovr", "valid"):
        assert re.search(rf"^c\w+ {output} 0 10f$", deck, re.MULTILINE), output
