#!/usr/bin/env python3
"""Settling of the mean from the model's tau"""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import params as model_params  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
PARAMS_NAME = "lusca_power.params"
SETTLE_RATIO = 96


class SettleError(Exception):
    pass


def settling_s(tau_s):
    if not tau_s > 0:
        raise SettleError(f"tau {tau_s:g} s is not positive")
    return tau_s * math.log(SETTLE_RATIO)


def corner_tau(folder, corner):
    path = os.path.join(folder, corner, PARAMS_NAME)
    if not os.path.isfile(path):
        raise SettleError(f"{path}: no parameter file; run the model bench at {corner} first")
    try:
        return model_params.read(path)["tau_s"]
    except model_params.ParamError as error:
        raise SettleError(str(error))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's run folder, one sub-folder per corner")
    args = parser.parse_args(argv)
    try:
        rows = []
        for corner in CORNERS:
            tau = corner_tau(args.folder, corner)
            rows.append((corner, tau, settling_s(tau)))
            print(f"settling: {corner} read from {os.path.join(args.folder, corner, PARAMS_NAME)}", file=sys.stderr)
    except SettleError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<8} {'tau (us)':>9} {'tau*ln(96) (us)':>16}")
    for corner, tau, settle in rows:
        print(f"{corner:<8} {tau * 1e6:9.3f} {settle * 1e6:16.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
