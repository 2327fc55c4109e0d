"""xschem symbol of the mixer against its netlist"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import symbol_cases  # noqa: E402

SYMBOL = os.path.join(ROOT, "circuit", "figduo.sym")


def netlist_ports():
    with open(os.path.join(ROOT, "circuit", "figduo.spice")) as stream:
        for line in stream:
            words = line.split()
            if words[:2] == [".subckt", "figduo"]:
                return words[2:]
    raise AssertionError("circuit/figduo.spice has no .subckt figduo")


def placed_order(lines):
    instances = [line.split() for line in lines if line.startswith("x1 ")]
    assert len(instances) == 1, lines
    assert instances[0][-1] == "figduo"
    return [net[len("net_"):] for net in instances[0][1:-1]]


def test_symbol_netlists_in_the_netlist_port_order(tmp_path):
    lines = symbol_cases.netlist(str(tmp_path), SYMBOL)
    assert placed_order(lines) == netlist_ports()
    # The symbol brings the mixer's own netlist
    assert f".include {os.path.join(ROOT, 'circuit', 'figduo.spice')}" in lines


def own_order_copy(folder, text):
    """The symbol without its netlist definition, so that xschem orders the pins by sim_pinnumber."""
    # With spice_sym_def, xschem 3.4.7 takes the pin order from the .subckt line it includes.
    folder.mkdir()
    lines = [line for line in text.splitlines() if not line.startswith("spice_sym_def=")]
    (folder / "figduo.sym").write_text("\n".join(lines) + "\n")
    return str(folder / "figduo.sym")


def test_symbol_pin_numbers_follow_the_netlist(tmp_path):
    symbol = own_order_copy(tmp_path / "symbol", open(SYMBOL).read())
    assert placed_order(symbol_cases.netlist(str(tmp_path), symbol)) == netlist_ports()


def test_symbol_with_two_pin_numbers_swapped_fails_the_comparison(tmp_path):
    text = open(SYMBOL).read()
    text = text.replace("name=rf dir=in sim_pinnumber=3", "name=rf dir=in sim_pinnumber=4")
    text = text.replace("name=lo dir=in sim_pinnumber=4", "name=lo dir=in sim_pinnumber=3")
    symbol = own_order_copy(tmp_path / "symbol", text)
    order = placed_order(symbol_cases.netlist(str(tmp_path), symbol))
    assert order != netlist_ports()
    assert order.index("lo") == netlist_ports().index("rf")


def test_symbol_without_pins_fails(tmp_path):
    empty = tmp_path / "figduo.sym"
    empty.write_text("v {xschem version=3.4.5 file_version=1.2}\nK {type=subcircuit}\n")
    with pytest.raises(ValueError, match="no pins"):
        symbol_cases.netlist(str(tmp_path), str(empty))
