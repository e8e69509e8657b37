"""Trim probe copy tests"""

import difflib
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "cells"))

import lusca_trim  # noqa: E402


def changes(probe):
    product = lusca_trim.netlist().splitlines()
    copy = lusca_trim.netlist(probe).splitlines()
    diff = list(difflib.unified_diff(product, copy, lineterm="", n=0))
    removed = [line[1:] for line in diff if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in diff if line.startswith("+") and not line.startswith("+++")]
    return removed, added


@pytest.mark.parametrize("probe", sorted(lusca_trim.PROBES))
def test_probe_copy_differs_only_by_the_probe(probe):
    print(f"{probe} probe copy against the product cell")
    device, node = lusca_trim.PROBES[probe]
    name = f"lusca_trim_{probe}_probe"
    removed, added = changes(probe)
    gate = next(line for line in removed if line.startswith(f"{device} "))
    words = gate.split()
    words[2] = f"{node}_probe"
    assert sorted(removed) == sorted([
        gate,
        ".subckt lusca_trim VDD VSS IBT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SUM",
        ".ends lusca_trim",
    ])
    assert sorted(added) == sorted([
        " ".join(words),
        f".subckt {name} VDD VSS IBT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SUM",
        "* loop probe, both sources zero in DC",
        f"Vprobe {node}_probe {node} dc 0 ac 0",
        f"Iprobe 0 {node} dc 0 ac 0",
        f".ends {name}",
    ])


def test_probe_gate_is_the_loop_node():
    for device, node in lusca_trim.PROBES.values():
        line = next(line for line in lusca_trim.netlist().splitlines() if line.startswith(f"{device} "))
        assert line.split()[2] == node


def test_probe_on_a_moved_gate_fails():
    text = lusca_trim.netlist().replace("XNb1 bo1 FIX ", "XNb1 bo1 SUM ")
    with pytest.raises(ValueError, match="gate"):
        lusca_trim.probed(text, "buffer")


def test_unknown_probe_fails():
    with pytest.raises(KeyError):
        lusca_trim.netlist("output")
