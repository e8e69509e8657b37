#!/usr/bin/env python3
"""SKY130 corner header for stand-alone decks"""

import os
import sys

CORNERS = {
    # name: process, vdd, temperature, res and cap
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.71, 0, "high"),
    "ff_hot": ("ff", 1.89, 85, "low"),
    "fs_cold": ("fs", 1.71, 0, "typical"),
    "sf_cold": ("sf", 1.71, 0, "typical"),
    "ss_hot": ("ss", 1.71, 85, "typical"),
    "ff_cold": ("ff", 1.71, 0, "typical"),
    "ff_hot_low": ("ff", 1.71, 85, "typical"),
    "ff_res_high": ("ff", 1.89, 85, "high"),
    "ss_res_low": ("ss", 1.71, 0, "low"),
}


def header(name, seed=None):
    process, vdd, temp, rescap = CORNERS[name]
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    parameters = {"typical": "nom"}.get(rescap, rescap)
    lines = [
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{process}.spice",
        f".include {root}/continuous/parameters_res_{parameters}.spice",
        f".include {root}/continuous/parameters_cap_{parameters}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{part}.spice")
    lines += [
        f".include {root}/corners/{process}.spice",
        f".include {root}/corners/{process}/specialized_cells.spice",
        f".include {root}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {root}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".option seed={1 if seed is None else seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in CORNERS:
        print(f"usage: corner_header.py {{{'|'.join(CORNERS)}}} [seed]", file=sys.stderr)
        return 2
    sys.stdout.write(header(argv[0], int(argv[1]) if len(argv) == 2 else None))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
