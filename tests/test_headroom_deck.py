"""Headroom deck tests"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import headroom_deck  # noqa: E402


def test_committed_deck_is_current():
    text, count = headroom_deck.deck()
    with open(os.path.join(HERE, "..", "benches", "headroom.sp")) as handle:
        assert handle.read() == text
    assert count > 30


def test_cell_without_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* empty\n.subckt empty A B\n.ends\n")
    with pytest.raises(SystemExit):
        headroom_deck.devices(str(path), "xe")


def test_only_first_finger_is_kept(tmp_path):
    path = tmp_path / "fingers.spice"
    path.write_text(
        ".subckt fingers D G S B\n"
        "XM1_1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        "XM1_2 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        "XNB G G S B sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        ".ends\n"
    )
    names = [name for _, name, _ in headroom_deck.devices(str(path), "xf")]
    assert names == ["XM1_1", "XNB"]
