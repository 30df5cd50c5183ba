# Routed netlist to SPICE

from pathlib import Path

import pytest

from amux import routed
from amux.routed import NetlistError

CASES = Path(__file__).parent / "cases"
PORTS = ["clk", "rst_n", "q", "sel0", "sel1"]
PINS = {
    "sky130_fd_sc_hd__clkbuf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__buf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def verilog():
    return (CASES / "routed_small.v").read_text()


def spef():
    return (CASES / "routed_small_spef.txt").read_text()


def converted(text=None, caps=None, pins=PINS, ports=PORTS):
    module = routed.parse_verilog(text or verilog())
    capacitance = routed.parse_spef(caps or spef())
    return routed.convert(module, capacitance, pins, ports)


def test_verilog_ports_instances_and_escaped_names():
    module = routed.parse_verilog(verilog())
    assert module.name == "tiny"
    assert module.ports == [("clk", "input"), ("rst_n", "input"), ("q", "output"), ("sel[1]", "output"), ("sel[0]", "output")]
    flop = next(instance for instance in module.instances if instance.cell.endswith("dfrtp_1"))
    assert flop.name == "state[0]$_DFF_PN0_"
    assert flop.pins == {"D": "_000_", "Q": "state[0]", "RESET_B": "rst_n", "CLK": "clknet_0_clk"}
    assert module.aliases == [("q", "_004_")]


def test_spef_totals_in_farads_through_the_name_map():
    capacitance = routed.parse_spef(spef())
    assert capacitance["state[0]"] == pytest.approx(3.5e-15)
    assert capacitance["sel[1]"] == pytest.approx(3.0e-15)
    assert capacitance["rst_n"] == pytest.approx(4.0e-15)

    # The same file in femtofarads reads the same
    femto = spef().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert routed.parse_spef(femto)["state[0]"] == pytest.approx(3.5e-18)


def test_spice_maps_pins_in_the_kit_order_with_rails():
    instances, _, counts, skipped = converted()
    assert "xstate_0___DFF_PN0_ clknet_0_clk n_000_ rst_n vss vss vdd vdd state_0_ sky130_fd_sc_hd__dfrtp_1" in instances
    assert "xn_2_ state_0_ vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2" in instances
    assert counts == {
        "sky130_fd_sc_hd__clkbuf_1": 1,
        "sky130_fd_sc_hd__dfrtp_1": 1,
        "sky130_fd_sc_hd__inv_1": 3,
        "sky130_fd_sc_hd__buf_2": 1,
    }
    assert skipped == ["TAP_1"]


def test_each_net_carries_its_routed_capacitance():
    _, wires, _, _ = converted()
    values = {line.split()[1]: float(line.split()[3]) for line in wires}
    assert values["state_0_"] == pytest.approx(3.5e-15)
    assert values["rst_n"] == pytest.approx(4.0e-15)
    assert values["sel0"] == pytest.approx(1.5e-15)

    # A port joined to a wire by assign takes both pieces
    assert values["q"] == pytest.approx(3.0e-15)
    assert "n_004_" not in values
    assert len(values) == 8


def test_port_order_follows_the_level_above():
    with pytest.raises(NetlistError, match="differ from"):
        converted(ports=["clk", "rst_n", "q", "sel0", "sel2"])
    with pytest.raises(NetlistError, match="twice"):
        converted(ports=["clk", "rst_n", "q", "sel0", "sel0", "sel1"][1:] + ["clk"])


def test_missing_or_foreign_capacitance_fails():
    without = spef().replace("*D_NET *5 0.004\n*END\n", "")
    with pytest.raises(NetlistError, match="no capacitance for rst_n"):
        converted(caps=without)
    stray = spef() + "\n*D_NET elsewhere 0.001\n*END\n"
    with pytest.raises(NetlistError, match="elsewhere"):
        converted(caps=stray)


def test_unknown_cell_or_open_input_fails():
    pins = {name: order for name, order in PINS.items() if not name.endswith("buf_2")}
    with pytest.raises(NetlistError, match="unknown cell sky130_fd_sc_hd__buf_2"):
        converted(pins=pins)
    opened = verilog().replace(".RESET_B(rst_n)", ".RESET_B()")
    with pytest.raises(NetlistError, match="leaves pin RESET_B open"):
        converted(text=opened)


def test_garbled_inputs_fail():
    with pytest.raises(NetlistError):
        routed.parse_verilog(verilog().replace(".Y(_000_));", ".Y(_000_);"))
    with pytest.raises(NetlistError, match="undeclared"):
        routed.parse_verilog(verilog().replace(" wire _000_;\n", ""))
    with pytest.raises(NetlistError, match="before \\*C_UNIT"):
        routed.parse_spef(spef().replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(NetlistError, match="no capacitance"):
        routed.parse_spef(spef().replace("*D_NET *2 0.0035", "*D_NET *2 lots"))
    with pytest.raises(NetlistError, match="holds no nets"):
        routed.parse_spef("*C_UNIT 1 PF\n")


def test_listed_cells_must_be_extracted(tmp_path):
    netlist = tmp_path / "seq.spice"
    netlist.write_text("x1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\nx2 a vss vss vdd vdd y sky130_fd_sc_hd__buf_2\n")
    config = tmp_path / "config.toml"
    config.write_text(
        '[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\nschematic = ""\nparasitics = "c"\n\n'
        '[[cell]]\nname = "sky130_fd_sc_hd__buf_2"\nschematic = "cells/buf.spice"\nparasitics = "c"\n'
    )
    with pytest.raises(NetlistError, match="no extracted layout for sky130_fd_sc_hd__buf_2"):
        routed.check_listed([netlist], config)

    config.write_text(config.read_text().replace('schematic = "cells/buf.spice"', 'schematic = ""'))
    assert routed.check_listed([netlist], config) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"}

    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(NetlistError, match="use no kit cells"):
        routed.check_listed([empty], config)
