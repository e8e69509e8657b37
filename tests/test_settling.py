"""Settling script tests"""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import settling  # noqa: E402

KNOWN = os.path.join(HERE, "cases", "model_known.params")


def corner_folders(root, taus):
    """One parameter file per corner, the known set with tau replaced."""
    with open(KNOWN) as handle:
        lines = handle.read().splitlines()
    for corner, tau in taus.items():
        os.makedirs(root / corner)
        text = "\n".join(f"tau_s {tau:.12e}" if line.startswith("tau_s ") else line for line in lines)
        (root / corner / settling.PARAMS_NAME).write_text(text + "\n")
    return str(root)


def test_one_microsecond_settles_in_4p56():
    assert settling.settling_s(1e-6) == pytest.approx(4.5643e-6, rel=1e-4)


def test_non_positive_tau_fails():
    for tau in (0.0, -1e-6, float("nan")):
        with pytest.raises(settling.SettleError):
            settling.settling_s(tau)


def test_each_corner_keeps_its_own_tau(tmp_path, capsys):
    folder = corner_folders(tmp_path, {"tt": 1.0e-6, "ss_cold": 1.25e-6, "ff_hot": 0.78e-6})
    assert settling.main([folder]) == 0
    rows = {line.split()[0]: line.split() for line in capsys.readouterr().out.splitlines()[1:]}
    assert float(rows["tt"][2]) == pytest.approx(1e6 * 1.0e-6 * math.log(96), abs=0.01)
    assert float(rows["ss_cold"][2]) == pytest.approx(1e6 * 1.25e-6 * math.log(96), abs=0.01)
    assert float(rows["ff_hot"][1]) == pytest.approx(0.78, abs=0.001)


def test_missing_corner_fails(tmp_path):
    folder = corner_folders(tmp_path, {"tt": 1.0e-6, "ff_hot": 0.78e-6})
    assert settling.main([folder]) == 1


def test_garbled_file_fails(tmp_path):
    folder = corner_folders(tmp_path, {"tt": 1.0e-6, "ss_cold": 1.25e-6, "ff_hot": 0.78e-6})
    path = tmp_path / "ss_cold" / settling.PARAMS_NAME
    path.write_text(path.read_text().replace("tau_s 1.25", "tau_s 1.2x5"))
    assert settling.main([folder]) == 1


def test_file_without_tau_fails(tmp_path):
    folder = corner_folders(tmp_path, {"tt": 1.0e-6, "ss_cold": 1.25e-6, "ff_hot": 0.78e-6})
    path = tmp_path / "tt" / settling.PARAMS_NAME
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("tau_s")))
    assert settling.main([folder]) == 1
