"""Trim netlist writer tests"""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "cells"))

import lusca_trim  # noqa: E402


def test_committed_netlist_is_the_written_one():
    print("cells/lusca_trim.spice against a fresh write")
    with open(lusca_trim.OUTPUT) as handle:
        assert handle.read() == lusca_trim.netlist()


def test_binary_groups_and_master():
    text = lusca_trim.netlist()
    for group in range(5):
        drains = re.findall(rf"^XPu{group}[a-p]?_8 u{group} ya ", text, re.MULTILINE)
        assert len(drains) == 1 << group
    assert len(re.findall(r"^XPd\d+_8 ya ya ", text, re.MULTILINE)) == lusca_trim.MASTER_UNITS


def test_every_unit_is_one_series_chain():
    text = lusca_trim.netlist()
    for name in ("u0", "u3c", "u4p", "d17"):
        devices = re.findall(rf"^XP{name}_(\d+) (\S+) ya (\S+) VDD", text, re.MULTILINE)
        assert [int(index) for index, _, _ in devices] == list(range(1, lusca_trim.UNIT_DEVICES + 1))
        assert devices[0][2] == "VDD"
        for (_, drain, _), (_, _, source) in zip(devices, devices[1:]):
            assert drain == source


def test_no_multiplier():
    assert not re.search(r"\bm\s*=", lusca_trim.netlist())
