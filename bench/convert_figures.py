#!/usr/bin/env python3
"""Conversion figures"""

import math
import os
import re
import sys
from pathlib import Path

FULL_SCALE_V = 1.8
CODES = 16384
COARSE_STEPS = 32
SOURCES = ("e_vdd", "e_vrefp", "e_vrefn", "e_vcm", "e_vinp", "e_vinn")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read_values(text, names):
    """Last value printed as 'name = number' for each name; a name missing or garbled raises."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if not hits:
            raise FigureError(f"{name} is missing from the log")
        if not re.fullmatch(NUMBER, hits[-1]):
            raise FigureError(f"{name} = {hits[-1]} is not a number")
        found[name] = float(hits[-1])
    return found


def window_margin(vin, coarse):
    """Distance of the input to the nearer edge of [k-1, k+2], in coarse steps; negative outside."""
    position = (vin + FULL_SCALE_V / 2) / FULL_SCALE_V * COARSE_STEPS
    return min(position - (coarse - 1), (coarse + 2) - position)


def error_percent(vin, code):
    ideal = (vin + FULL_SCALE_V / 2) / FULL_SCALE_V * CODES
    return abs(code - ideal) / CODES * 100


def power_microwatts(energies, frame_ns):
    """Every source counts as a magnitude, so a reference that takes charge back still costs power."""
    if not frame_ns > 0:
        raise FigureError(f"frame length {frame_ns} ns is not positive")
    return sum(abs(energy) for energy in energies) / (frame_ns * 1e-9) * 1e6


def figures(text, vin):
    values = read_values(text, ("code", "coarse", "fine", "frame_ns", *SOURCES))
    for name in ("code", "coarse", "fine"):
        if values[name] != int(values[name]) or values[name] < 0:
            raise FigureError(f"{name} = {values[name]} is not a code")
    if not math.isclose(values["frame_ns"], 144 * 125, rel_tol=1e-3):
        raise FigureError(f"the frame between DONE pulses lasted {values['frame_ns']} ns, not 18000 ns")
    return {
        "window_margin_lsb": window_margin(vin, int(values["coarse"])),
        "error_pct_fs": error_percent(vin, int(values["code"])),
        "power_uw": power_microwatts([values[name] for name in SOURCES], values["frame_ns"]),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vin = float(os.environ["SIGNOFF_VIN"])
    print(f"reading {folder / 'run.log'} for vin = {vin} V", file=sys.stderr)
    try:
        results = figures((folder / "run.log").read_text(errors="replace"), vin)
    except (FigureError, OSError) as error:
        print(f"convert figures: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
