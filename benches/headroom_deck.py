#!/usr/bin/env python3
"""lusca-power headroom deck writer"""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.join(HERE, "..", "cells")
DEVICE = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\w+)")
FINGER = re.compile(r"_(\d+)$")


def devices(path, instance):
    """Kit MOSFETs of a cell file, as (instance, device, model), first finger only."""
    found = []
    with open(path) as handle:
        for line in handle:
            match = DEVICE.match(line)
            if not match or "fet" not in match.group(2):
                continue

            # skip the other fingers, which sit at the same bias as the first
            finger = FINGER.search(match.group(1))
            if finger and finger.group(1) != "1":
                continue
            found.append((instance, match.group(1), match.group(2)))
    if not found:
        raise SystemExit(f"headroom_deck.py: no devices in {path}")
    return found


def deck():
    found = devices(os.path.join(CELLS, "lusca_core.spice"), "xc")
    found += devices(os.path.join(CELLS, "lusca_split.spice"), "xs")
    lines = [
        "lusca-power core and splitter headroom",
        "* written by benches/headroom_deck.py from the cell files; do not edit",
        ".include ../cells/lusca_split.spice",
        ".include ../cells/lusca_core.spice",
        "",
        "* supply, 5 uA bias sinks and the summing node held at VREF",
        "Vdd vdd 0 {vdd}",
        "Ibc ibc 0 5u",
        "Ibs ibs 0 5u",
        "Vsum sum 0 0.95",
        "Iin 0 iin dc 0",
        "Ciin iin 0 0.5p",
        "Xs vdd 0 ibs iin x lusca_split",
        "Xc vdd 0 ibc x sum lusca_core",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* print VDS - Vdsat in mV of every device at -10, 0 and +10 uA",
        "foreach iin -10u 0 10u",
        "  alter Iin dc=$iin",
        "  op",
        '  echo "input $iin"',
    ]
    for instance, name, model in found:
        ref = f"@m.{instance}.{name.lower()}.m{model}"
        lines.append(f"  let margin = (abs({ref}[vds]) - abs({ref}[vdsat])) * 1000")
        lines.append(f'  echo "margin {instance}.{name}" $&margin')
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(found)


def main():
    text, count = deck()
    path = os.path.join(HERE, "headroom.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"headroom_deck.py: {count} devices written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
