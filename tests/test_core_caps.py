import pytest

import core_caps


def balanced_netlist(extra=()):
    lines = ["* penflash_core, extracted by Magic", ".subckt penflash_core OP_0 ON_0"]
    for level in core_caps.LEVELS:
        name = core_caps.level_name(level).upper()
        lines.append(f"Cw{name}p OP_{name} VSSA 10f")
        lines.append(f"Cw{name}n ON_{name} VSSA 1e-14")
        lines.append(f"Cx{name} OP_{name} ON_{name} 0.5f")
    return lines + list(extra) + [".ends"]


def test_balanced_core_has_no_imbalance():
    figures = core_caps.imbalances(core_caps.net_totals(balanced_netlist()))
    assert max(abs(value) for value in figures.values()) == pytest.approx(0.0, abs=1e-9)


def test_imbalance_keeps_its_sign_and_size():
    extra = ["Cextra1 op_m3 INP 1.1f", "Cextra2 ON_P4 VSSA 0.7f"]
    figures = core_caps.imbalances(core_caps.net_totals(balanced_netlist(extra)))
    assert figures[-3] == pytest.approx(1.1)
    assert figures[4] == pytest.approx(-0.7)
    assert figures[0] == pytest.approx(0.0)


def test_units_are_read():
    assert core_caps.farads("2.5f") == pytest.approx(2.5e-15)
    assert core_caps.farads("3e-16") == pytest.approx(3e-16)
    assert core_caps.farads("0.001p") == pytest.approx(1e-15)


def test_missing_level_fails():
    lines = [line for line in balanced_netlist() if "ON_P7 " not in line and not line.endswith("ON_P7 0.5f")]
    with pytest.raises(core_caps.CapacitanceError, match="on_p7"):
        core_caps.imbalances(core_caps.net_totals(lines))


@pytest.mark.parametrize("line", ["C1 OP_0 VSSA", "C2 OP_0 VSSA tenf"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(core_caps.CapacitanceError):
        core_caps.net_totals(balanced_netlist([line]))


def test_netlist_without_capacitors_fails():
    with pytest.raises(core_caps.CapacitanceError):
        core_caps.net_totals([".subckt penflash_core A B", ".ends"])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert core_caps.main() == 1
