#!/usr/bin/env python3
"""Loop sizing sweep on the model."""

import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import design_params  # noqa: E402
import fit_rom  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402

C1_UNITS = 102
SAMPLING_UNITS = 96
MOST_UNITS_A_SIDE = 276

# C2, C3, units of C3 on node 2, Cr2, Cr3
CANDIDATES = [
    (56, 24, 5, 1, 1),
    (48, 24, 5, 1, 1),
    (40, 24, 5, 1, 1),
    (48, 20, 4, 1, 1),
    (56, 36, 7, 1, 2),
    (48, 36, 7, 1, 2),
    (40, 36, 7, 1, 2),
    (40, 36, 5, 1, 2),
    (40, 36, 9, 1, 2),
    (32, 36, 7, 1, 2),
    (40, 48, 10, 1, 2),
    (56, 48, 10, 1, 2),
    (40, 54, 11, 1, 3),
    (112, 48, 10, 2, 2),
]

# Corner estimates: MIM corner and temperature, then the +-4 % box at typical
CORNERS = [("tt_27C_1v80", "typical", 27.0),
           ("ss_100C_1v70", "high", 100.0),
           ("ss_m20C_1v70", "high", -20.0),
           ("ff_100C_1v90", "low", 100.0),
           ("ff_m20C_1v90", "low", -20.0)]
BOX = [("Cr -4 %, C3 -4 %", 0.96, 0.96), ("Cr -4 %, C3 +4 %", 0.96, 1.04),
       ("Cr +4 %, C3 -4 %", 1.04, 0.96), ("Cr +4 %, C3 +4 %", 1.04, 1.04)]
MISMATCH_SEEDS = (1, 2)
SWEEP_CONVERSIONS = 800
NOISE_FRAMES = 500


def sizes_of(candidate):
    c2, c3, c3f, cr2, cr3 = candidate
    if C1_UNITS + c2 + c3 + cr2 + cr3 > MOST_UNITS_A_SIDE:
        raise ValueError("%s takes more than %d units a side" % (candidate, MOST_UNITS_A_SIDE))
    return {"c2_units": c2, "c3_units": c3, "c3f_units": c3f, "cr2_units": cr2, "cr3_units": cr3}


def total_over_sampling(values, side="p"):
    """C_total/C_sample: every capacitance of the loop to fixed potentials over the input segments."""
    c1 = sum(values["c1_%d_%s" % (segment, side)] for segment in range(len(design_params.C1_SEGMENT_UNITS)))
    total = c1 + sum(values["%s_%s" % (name, side)]
                     for name in ("c1_par", "c2", "c2_par", "c3f", "c3g", "c3_par", "cr2", "cr3"))
    sampling = sum(values["c1_%d_%s" % (segment, side)] for segment in range(6))
    return total / sampling


def noise_parts(binary, values, weights, folder):
    """Pooled noise and each source's part, total less the run without it, on paired draws, with the candidate's ROM."""
    codes = run.noise_runs(binary, values, folder, NOISE_FRAMES, True, weights)
    total, _ = measure.pooled_noise_v(codes["all"])
    parts = {source: measure.source_part(total, measure.pooled_noise_v(codes[source])[0])
             for source in run.NOISE_SOURCES}
    parts["shared"] = measure.shared_part(total, list(parts.values()))
    return total, parts


def evaluate(binary, sizes, weights, folder, tag):
    """Fine INL over the corners and the box, INL with mismatch at tt, noise and its parts at every corner."""
    fine = {}
    spread = {}
    estimates = [(name, design_params.estimate(cap_corner=cap, temperature_c=temperature, **sizes))
                 for name, cap, temperature in CORNERS]
    estimates += [(name, design_params.estimate(cr_scale=cr_scale, c3_scale=c3_scale, **sizes))
                  for name, cr_scale, c3_scale in BOX]
    for name, values in estimates:
        curve = run.ramp_error(binary, values, weights, folder, tag + "_fine")
        fine[name] = measure.peak(curve)
        spread[name] = math.sqrt(sum(value * value for value in curve) / len(curve))
    mismatch = [measure.peak(run.ramp_error(binary, design_params.estimate(mismatch_seed=seed, **sizes), weights,
                                            folder, tag + "_mismatch")) for seed in MISMATCH_SEEDS]
    noise = {}
    for name, values in estimates[:len(CORNERS)]:
        noise[name] = noise_parts(binary, values, weights, folder) + (total_over_sampling(values),)
    return fine, max(spread.values()), mismatch, noise


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True)
    parser.add_argument("--out", required=True, help="table of results")
    parser.add_argument("--conversions", type=int, default=SWEEP_CONVERSIONS, help="a training point")
    parser.add_argument("--only", type=int, nargs="+", help="candidate numbers to run")
    args = parser.parse_args(argv)

    binary = run.build(args.build)
    chosen = args.only if args.only is not None else range(len(CANDIDATES))
    with open(args.out, "a") as table:
        for number in chosen:
            candidate = CANDIDATES[number]
            sizes = sizes_of(candidate)
            tag = "size%d" % number
            run.say("sweep: candidate %d, C2 %d, C3 %d (%d on node 2), Cr2 %d, Cr3 %d" % ((number,) + candidate))
            weights = fit_rom.fit(binary, fit_rom.training_points(sizes), args.build, args.conversions)
            fine, spread, mismatch, noise = evaluate(binary, sizes, weights, args.build, tag)
            worst_name, worst_fine = measure.worst(fine)
            noisiest, (loudest, _, _) = max(noise.items(), key=lambda item: item[1][0])
            line = ("| %d | %d | %d | %d | %d | %d | %d | %.2f | %.3f (%s) | %.3f | %s | %.1f | %.1f (%s) |"
                    % ((number,) + candidate + (C1_UNITS + sum(candidate) - candidate[2],
                                                noise["tt_27C_1v80"][2], worst_fine, worst_name, spread,
                                                ", ".join("%.3f" % value for value in mismatch),
                                                noise["ss_100C_1v70"][0] * 1e6, loudest * 1e6, noisiest)))
            run.say("sweep: " + line)
            run.say("sweep: fine INL by corner: " + ", ".join("%s %.3f" % item for item in fine.items()))
            table.write(line + "\n")
            for name, (total, parts, ratio) in noise.items():
                part_line = ("|   | %s | C_total/C_sample %.2f | total %.1f | %s |"
                             % (name, ratio, total * 1e6, ", ".join("%s %.1f" % (source, value * 1e6)
                                                                       for source, value in parts.items())))
                run.say("sweep: " + part_line)
                table.write(part_line + "\n")
            table.flush()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.RunError, params.ParamsError, OSError, ValueError) as error:
        print("sweep failed: %s" % error, file=sys.stderr)
        sys.exit(1)
