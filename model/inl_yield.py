#!/usr/bin/env python3
"""INL over many C1 mismatch draws on the model."""

import argparse
import concurrent.futures
import math
import os
import re
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import params  # noqa: E402
import rom  # noqa: E402
import run  # noqa: E402

SEGMENT_UNITS = (3, 6, 12, 24, 48, 3, 3, 3)
UNIT_SIDE_UM = 6.175
DRAWS = 100
FIRST_SEED = 1000
CORNERS = ("tt_27C_1v80", "ss_100C_1v70", "ss_m20C_1v70", "ff_100C_1v90", "ff_m20C_1v90")

# Chi-square bounds on 32 normalized deviations at 1 % each side
CHECK_LOW = 0.63
CHECK_HIGH = 1.36


class YieldError(RuntimeError):
    pass


def kit_parameter(path, name):
    """Leading constant of a kit parameter, as in `name = {value+...}` or `+ name = value`."""
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"\b%s\s*=\s*\{?\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)" % re.escape(name), text)
    if not found:
        raise YieldError("%s is not in %s" % (name, path))
    return float(found.group(1))


def unit_sigma(pdk_root):
    """Relative sigma of one C1 unit from the kit's MIM mismatch coefficient and the unit's drawn size."""
    folder = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "continuous")
    coefficient = kit_parameter(os.path.join(folder, "models_global.spice"), "sw_mm_cmim")
    bias_um = kit_parameter(os.path.join(folder, "parameters_cap_nom.spice"), "sw_cap_mim_dw") * 1e6
    side = UNIT_SIDE_UM + bias_um
    return coefficient / side


def drawn(values, sigma, seed):
    """Extracted values with every C1 unit drawn about its segment's mean."""
    draw = numpy.random.default_rng(seed)
    copy = dict(values)
    for side in params.SIDES:
        for segment, units in enumerate(SEGMENT_UNITS):
            name = "c1_%d_%s" % (segment, side)
            copy[name] = values[name] * float(numpy.mean(1.0 + sigma * draw.standard_normal(units)))
    return copy


def normalized_deviations(sample, nominal, sigma):
    """Each sampled C1 segment against the unsampled one, in units of its expected sigma."""
    deviations = []
    for side in params.SIDES:
        for segment, units in enumerate(SEGMENT_UNITS):
            name = "c1_%d_%s" % (segment, side)
            deviations.append((sample[name] / nominal[name] - 1.0) * math.sqrt(units) / sigma)
    return deviations


def percentile(values, share):
    """Nearest-rank percentile."""
    if not values:
        raise YieldError("no values")
    ordered = sorted(values)
    rank = max(1, math.ceil(share * len(ordered)))
    return ordered[rank - 1]


def ramp_inl(task):
    """Peak INL of one noiseless ramp, with the model's CODE checked against the ROM it was built with."""
    binary, values, folder, label = task
    weights = rom.read(os.path.join(run.ROOT, "rtl/eurza_weights.sv"))
    return measure.peak(run.ramp_error(binary, values, weights, folder, label, check=True))


def by_corner(paths):
    found = {}
    for path in paths:
        corner = os.path.basename(os.path.dirname(os.path.abspath(path)))
        if corner in found:
            raise YieldError("two params files for %s" % corner)
        found[corner] = params.read(path)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise YieldError("no params file for %s" % ", ".join(missing))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", nargs="+", required=True, help="unsampled params.txt of the five corners")
    parser.add_argument("--sample", nargs="+", required=True,
                        help="params.txt of extracted mismatch samples at tt_27C_1v80, for the sigma check")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", required=True)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)
    if args.draws < DRAWS:
        raise YieldError("the yield needs at least %d draws, not %d" % (DRAWS, args.draws))

    corners = by_corner(args.params)
    sigma = unit_sigma(args.pdk_root)
    run.say("inl-yield: C1 unit sigma %.3f %% from the kit's MIM mismatch coefficient" % (100 * sigma))

    # Check the draw against the extracted mismatch samples
    deviations = []
    for path in args.sample:
        deviations += normalized_deviations(params.read(path), corners["tt_27C_1v80"], sigma)
    spread = math.sqrt(sum(value * value for value in deviations) / len(deviations))
    low, high = CHECK_LOW, CHECK_HIGH
    if len(deviations) != 32:
        raise YieldError("the check needs two samples of 16 segments, not %d segments" % len(deviations))
    print("sample_check_rms = %.3f (expected 1, 98 %% interval %.2f to %.2f)" % (spread, low, high))
    if not low <= spread <= high:
        raise YieldError("extracted samples deviate %.2f times the kit's sigma" % spread)

    session = run.Session(args.build)
    try:
        # Pick the corner with the worst INL without mismatch
        nominal = {}
        for corner in CORNERS:
            nominal[corner] = ramp_inl((session.binary, corners[corner], session.folder, corner + "_nominal"))
            run.say("inl-yield: %s without mismatch %.3f LSB" % (corner, nominal[corner]))
        worst = max((corner for corner in CORNERS if corner != "tt_27C_1v80"), key=lambda name: nominal[name])

        rows = []
        for corner in ("tt_27C_1v80", worst):
            tasks = []
            for index in range(args.draws):
                seed = FIRST_SEED + index
                tasks.append((session.binary, drawn(corners[corner], sigma, seed), session.folder,
                              "%s_draw%d" % (corner, seed)))
            run.say("inl-yield: %d draws at %s on %d jobs" % (args.draws, corner, args.jobs))
            with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
                figures = list(pool.map(ramp_inl, tasks))
            rows.append((corner, nominal[corner], figures))
    finally:
        session.close()

    print("| corner | without mismatch | median | 95th percentile | worst | draws over 1 LSB |")
    print("|---|---|---|---|---|---|")
    for corner, unmatched, figures in rows:
        print("| %s | %.3f | %.3f | %.3f | %.3f | %d of %d |"
              % (corner, unmatched, percentile(figures, 0.5), percentile(figures, 0.95), max(figures),
                 sum(1 for value in figures if value > 1.0), len(figures)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (YieldError, run.RunError, params.ParamsError, rom.RomError, OSError, ValueError) as error:
        print("inl-yield failed: %s" % error, file=sys.stderr)
        sys.exit(1)
