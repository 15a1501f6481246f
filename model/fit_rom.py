#!/usr/bin/env python3
"""Fit the decimator ROM on the model."""

import argparse
import os
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import design_params  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import rom  # noqa: E402
import run  # noqa: E402

SPREAD = 0.04
TRAINING_CONVERSIONS = 1500
INPUT_SEED = 2024
CAP_CORNERS = (("typical", 27.0), ("high", 100.0), ("low", 100.0))
DEFAULT_OUT = os.path.join(run.ROOT, "rtl", "eurza_weights.sv")


def spread_grid(spread):
    """Cr2, Cr3 and C3 scale factors of a 3 x 3 x 3 grid, Cr2 in the outer loop.

    Cr2 and Cr3 move apart as well as together, because an error in the P1
    transfer moves Cr2 alone.
    """
    factors = (1 - spread, 1.0, 1 + spread)
    return [(cr2_scale, cr3_scale, c3_scale) for cr2_scale in factors for cr3_scale in factors for c3_scale in factors]


def spread_label(cr2_scale, cr3_scale, c3_scale):
    return "Cr2 x%.2f, Cr3 x%.2f, C3 x%.2f" % (cr2_scale, cr3_scale, c3_scale)


def training_points(sizes, spread=SPREAD):
    """Design estimates over the MIM corners and a 3 x 3 x 3 grid of Cr2, Cr3 and C3 spread."""
    points = []
    for cap, temperature in CAP_CORNERS:
        for cr2_scale, cr3_scale, c3_scale in spread_grid(spread):
            index = len(points)
            values = design_params.estimate(cap_corner=cap, temperature_c=temperature, cr_scale=cr2_scale,
                                             c3_scale=c3_scale, mismatch_seed=100 + index,
                                             seed=500 + index, **sizes)
            for side in ("p", "n"):
                values["cr3_" + side] *= cr3_scale / cr2_scale
            points.append(("%s %g C, %s" % (cap, temperature, spread_label(cr2_scale, cr3_scale, c3_scale)), values))
    return points


def spread_points(centres, spread=SPREAD):
    """Each extracted corner over a 3 x 3 x 3 grid of Cr2, Cr3 and C3 spread, with its own C1 mismatch draw."""
    points = []
    for label, centre in centres:
        for cr2_scale, cr3_scale, c3_scale in spread_grid(spread):
            index = len(points)
            draw = numpy.random.default_rng(100 + index)
            values = dict(centre)
            values["seed"] = 500 + index
            for side in ("p", "n"):
                values["cr2_" + side] = centre["cr2_" + side] * cr2_scale
                values["cr3_" + side] = centre["cr3_" + side] * cr3_scale
                for name in ("c3f", "c3g"):
                    values["%s_%s" % (name, side)] = centre["%s_%s" % (name, side)] * c3_scale
                for segment, units in enumerate(design_params.C1_SEGMENT_UNITS):
                    name = "c1_%d_%s" % (segment, side)
                    sigma = design_params.C1_UNIT_SIGMA / numpy.sqrt(units)
                    values[name] = centre[name] * (1.0 + sigma * draw.standard_normal())
            points.append(("%s, %s" % (label, spread_label(cr2_scale, cr3_scale, c3_scale)), values))
    return points


def training_inputs(count, seed):
    draw = numpy.random.default_rng(seed)
    return list(draw.uniform(-0.9, 0.9, count))


def collect(binary, points, folder, conversions=TRAINING_CONVERSIONS):
    """Noisy conversions at every point: decision matrix, last-trial flag, coarse code, input."""
    rows = []
    for index, (label, values) in enumerate(points):
        path = os.path.join(folder, "fit_%02d.params" % index)
        params.write(path, values, ["Training point: " + label])
        inputs = training_inputs(conversions, INPUT_SEED + index)
        run.say("fit: %d noisy conversions at %s" % (conversions, label))
        rows += run.simulate(binary, path, inputs, folder, label="fit_%02d" % index)
    return rows


def least_squares(rows):
    """Weights and bases in 14-bit LSBs that best give the ideal code."""
    count = len(rows)
    matrix = numpy.zeros((count, rom.TAPS + 2))
    target = numpy.zeros(count)
    for index, result in enumerate(rows):
        matrix[index, :rom.TAPS] = result.bits
        matrix[index, rom.TAPS + (0 if result.last_sar else 1)] = 1.0
        target[index] = measure.ideal_code(result.vin) - (result.coarse - 1) * rom.STEP_CODES
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank != rom.TAPS + 2:
        raise run.RunError("the training set has rank %d of %d" % (rank, rom.TAPS + 2))
    residual = matrix @ solution - target
    rms, worst = float(numpy.sqrt(numpy.mean(residual ** 2))), float(numpy.max(numpy.abs(residual)))
    run.say("fit: %d conversions, rms residual %.2f codes, peak %.2f codes" % (count, rms, worst))
    return solution, rms, worst


def quantize(solution):
    scale = 1 << rom.FRACTION
    weights = [int(round(value * scale)) for value in solution[:rom.TAPS]]
    return rom.Rom(weights, int(round(solution[rom.TAPS] * scale)), int(round(solution[rom.TAPS + 1] * scale)))


def fit(binary, points, folder, conversions=TRAINING_CONVERSIONS):
    solution, _, _ = least_squares(collect(binary, points, folder, conversions))
    return quantize(solution)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", nargs="+", help="train on these files in place of the design estimates")
    parser.add_argument("--spread", type=float, metavar="PERCENT",
                        help="spread each params file over +-PERCENT of Cr2, Cr3 and C3 and draw C1 mismatch")
    parser.add_argument("--out", default=DEFAULT_OUT)
    parser.add_argument("--conversions", type=int, default=TRAINING_CONVERSIONS, help="a training point")
    parser.add_argument("--build")
    parser.add_argument("--c2", type=int, default=design_params.DRAWN["c2_units"])
    parser.add_argument("--c3", type=int, default=design_params.DRAWN["c3_units"])
    parser.add_argument("--c3f", type=int, default=design_params.DRAWN["c3f_units"])
    parser.add_argument("--cr2", type=int, default=design_params.DRAWN["cr2_units"])
    parser.add_argument("--cr3", type=int, default=design_params.DRAWN["cr3_units"])
    args = parser.parse_args(argv)

    sizes = {"c2_units": args.c2, "c3_units": args.c3, "c3f_units": args.c3f,
             "cr2_units": args.cr2, "cr3_units": args.cr3}
    if args.params and args.spread is not None:
        centres = [(os.path.basename(os.path.dirname(path)) or path, params.read(path)) for path in args.params]
        points = spread_points(centres, args.spread / 100)
        trained_on = ("extracted parameters of %s, each over +-%g %% of Cr2, Cr3 and C3 apart, with C1 mismatch "
                      "seeds 100 to %d, "
                      "%d noisy conversions each" % (", ".join(label for label, _ in centres), args.spread,
                                                     100 + len(points) - 1, args.conversions))
    elif args.params:
        points = [(path, params.read(path)) for path in args.params]
        trained_on = "%d params files (%s), %d noisy conversions each" % (
            len(points), " ".join(os.path.basename(path) for path in args.params), args.conversions)
    else:
        points = training_points(sizes)
        trained_on = ("design estimates of C2 %d, C3 %d (%d on node 2), Cr2 %d, Cr3 %d units over the MIM corners "
                      "and +-4 %% of Cr2, Cr3 and C3 apart, C1 mismatch seeds 100 to %d, %d noisy conversions each"
                      % (args.c2, args.c3, args.c3f, args.cr2, args.cr3, 100 + len(points) - 1, args.conversions))

    session = run.Session(args.build)
    try:
        solution, rms, worst = least_squares(collect(session.binary, points, session.folder, args.conversions))
    finally:
        session.close()
    weights = quantize(solution)
    trained_on += "; rms residual %.2f codes, peak %.2f codes" % (rms, worst)
    with open(args.out, "w") as handle:
        handle.write(rom.format_package(weights, trained_on))
    run.say("fit: wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.RunError, params.ParamsError, rom.RomError, OSError, ValueError) as error:
        print("fit_rom failed: %s" % error, file=sys.stderr)
        sys.exit(1)
