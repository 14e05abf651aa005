import pytest

import ramp_dc

DECK = [
    "PENFLASH ramp",
    ".option seed=1",
    "xdut vinp vinn vrefp vrefn clk pd clki t0 vdda vssa vddd vssd penflash_channel",
    ".model logic_rtl d_cosim simulation=\"ivlng\" sim_args=[\"./cosim\"]",
    "alogic_in [t0 clki pd]",
    "+ [dt0 dclki dpd] logic_in",
    "alogic [dpd dclki dt0] [dvalid dcode0] logic_rtl",
    "alogic_out [dcode0 dvalid] [code0 valid] logic_out",
    "ccode0 code0 0 10f",
    "ccode1 code1 0 10f",
    "ccode2 code2 0 10f",
    "ccode3 code3 0 10f",
    "cvalid valid 0 10f",
    ".control",
    "tran 50p 1u",
    ".endc",
    ".param vdd=1.8",
    ".end",
]
CONTROL = [".control", "dc vdiff_wave -0.22 0.22 4m", ".endc"]


def test_logic_and_transient_are_replaced_by_the_sweep():
    lines = ramp_dc.compose(DECK, CONTROL)
    assert not any(line.startswith(("alogic", "+", "ccode", "cvalid")) or "d_cosim" in line for line in lines)
    assert "dc vdiff_wave -0.22 0.22 4m" in lines and not any(line.startswith("tran") for line in lines)
    assert lines[:3] == DECK[:3] and lines[-2:] == DECK[-2:]


def test_deck_without_control_fails():
    with pytest.raises(ramp_dc.SweepError, match="no control"):
        ramp_dc.compose([line for line in DECK if line not in (".control", "tran 50p 1u", ".endc")], CONTROL)


def test_unclosed_control_fails():
    with pytest.raises(ramp_dc.SweepError, match="endc"):
        ramp_dc.compose([line for line in DECK if line != ".endc"], CONTROL)


def test_deck_without_logic_fails():
    with pytest.raises(ramp_dc.SweepError, match="logic"):
        ramp_dc.compose([line for line in DECK if not line.startswith(("alogic", "+", ".model"))], CONTROL)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ramp_dc.SweepError, match="missing"):
        ramp_dc.sweep(tmp_path)
