#!/usr/bin/env python3
"""Model INL and codes at the corner estimates."""

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import design_params  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402

CORNERS = [("tt_27C_1v80", "typical", 27.0),
           ("ss_100C_1v70", "high", 100.0),
           ("ss_m20C_1v70", "high", -20.0),
           ("ff_100C_1v90", "low", 100.0),
           ("ff_m20C_1v90", "low", -20.0)]
MISMATCH_SEEDS = (1, 2)
INPUTS = (-0.87, -0.3141, 0.05, 0.4503, 0.87)


def figures(command):
    """Run one model command and read its `name = value` lines."""
    print("inl_corners: " + " ".join(command[1:]), file=sys.stderr, flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise RuntimeError("%s exited with %d" % (" ".join(command), result.returncode))
    found = dict(re.findall(r"^(\w+) = (-?[0-9.]+)$", result.stdout, re.M))
    if not found:
        raise RuntimeError("no figures from %s" % " ".join(command))
    return {name: float(value) for name, value in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--corners", nargs="+", help="names of the corners to run")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    runner = [sys.executable, os.path.join(HERE, "run.py")]
    build = ["--build", os.path.abspath(args.build)]
    rows = []
    codes = []
    for name, cap, temperature in CORNERS:
        if args.corners and name not in args.corners:
            continue
        nominal = os.path.join(args.out, name + ".params")
        params.write(nominal, design_params.estimate(cap_corner=cap, temperature_c=temperature),
                     ["Design estimate for " + name])
        for seed in MISMATCH_SEEDS:
            path = os.path.join(args.out, "%s_mismatch%d.params" % (name, seed))
            params.write(path, design_params.estimate(cap_corner=cap, temperature_c=temperature,
                                                      mismatch_seed=seed),
                         ["Design estimate for %s, C1 mismatch seed %d" % (name, seed)])
            result = figures(runner + ["inl", "--params", path, "--nominal", nominal,
                                       "--out", os.path.join(args.out, "%s_%d" % (name, seed))] + build)
            rows.append((name, seed, result["inl_lsb12"], result["inl_fine_lsb12"], result["inl_mismatch_lsb12"]))
        for vin in INPUTS:
            result = figures(runner + ["convert", "--params", nominal, "--vin", repr(vin)] + build)
            error = (result["code"] - measure.ideal_code(vin)) / measure.CODES_14 * 100
            codes.append((name, vin, int(result["coarse"]), int(result["code"]), error))

    print("| corner | mismatch seed | INL (LSB) | fine part | mismatch part |")
    print("|---|---|---|---|---|")
    for name, seed, total, fine, mismatch in rows:
        print("| %s | %d | %.3f | %.3f | %.3f |" % (name, seed, total, fine, mismatch))
    print()
    print("| corner | input (V) | k | CODE | error (% of full scale) |")
    print("|---|---|---|---|---|")
    for name, vin, coarse, code, error in codes:
        print("| %s | %g | %d | %d | %+.3f |" % (name, vin, coarse, code, error))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, ValueError) as error:
        print("inl_corners failed: %s" % error, file=sys.stderr)
        sys.exit(1)
