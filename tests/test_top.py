"""The top's netlist holds no wire loads, and the benches' wire-load file reaches only nets the top has."""

import os
import re

import pytest

from nunloop import bench, deck

NETLIST, WIRES = bench.TOP


def top_nets():
    """The nets of ip/nunloop.spice's instances, lower case, ports included."""
    nets = set()
    inside = False
    for line in open(NETLIST):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            nets.update(w.lower() for w in words[2:])
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            nets.update(w.lower() for w in words[1:-1])
    return nets


def test_the_top_netlist_holds_instances_only():
    for line in open(NETLIST):
        if line.strip() and not line.startswith("*") and not line.startswith("."):
            assert line[0].lower() == "x", line


def block_nets(cell):
    """The nets of ip/CELL.spice's subcircuit, lower case, ports included."""
    nets = set()
    for line in open(os.path.join("ip", f"{cell}.spice")):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets.update(w.lower() for w in words[2:])
        elif words[0][0] in "Xx":
            nets.update(w.lower() for w in words[1:] if "=" not in w)
    return nets


INSTANCES = {"xbias": "bias_gen", "xpd": "pd_gilbert", "xlf": "loop_filter", "xvi": "vi_conv",
             "xring": "csa_ring", "xbuf": "csa_buf"}


def test_every_wire_load_sits_on_a_net_of_the_top_a_block_or_the_decks_clk():
    nets = top_nets()
    loads = [line.split() for line in open(WIRES) if line.strip() and not line.startswith("*")]
    assert len(loads) == 14 + 18 + 16 + 2 + 18 + 22
    inner = 0
    for name, node, ground, value in loads:
        assert name.startswith("cw_") and ground == "0" and re.fullmatch(r"\d+f", value)
        if node == "clk":
            continue
        parts = node.split(".")
        assert parts[0] == "xdut"
        if len(parts) == 2:
            assert parts[1] in nets and parts[1] not in ("vdd", "vss")
        else:
            inner += 1
            assert len(parts) == 3 and parts[2] in block_nets(INSTANCES[parts[1]]), node
    assert inner == 76


def test_the_decks_place_the_top_as_xdut_and_include_the_wire_loads_after_it(tmp_path):
    paths = [str(tmp_path / n) for n in ("h.spice", "n.spice", "t.spice", "w.spice")]
    for path in paths:
        open(path, "w").write("*\n")
    text = deck.lock_deck(paths[0], paths[1], paths[2:], 1.8, 1, 1e9)
    lines = text.splitlines()
    assert any(line.startswith("Xdut ") for line in lines)
    assert lines.index(f".include {paths[3]}") == lines.index(f".include {paths[2]}") + 1


def test_a_missing_wire_file_fails(tmp_path):
    paths = [str(tmp_path / n) for n in ("h.spice", "n.spice", "t.spice")]
    for path in paths:
        open(path, "w").write("*\n")
    with pytest.raises(FileNotFoundError):
        deck.free_deck(paths[0], paths[1], [paths[2], str(tmp_path / "absent.spice")], 1.8, 1)
