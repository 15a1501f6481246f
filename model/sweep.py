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

UNITS_A_SIDE = 184
C1_UNITS = 102

# C2, C3, units of C3 on node 2, Cr2, Cr3
CANDIDATES = [
    (64, 16, 8, 1, 1),
    (64, 16, 4, 1, 1),
    (64, 16, 12, 1, 1),
    (72, 8, 4, 1, 1),
    (56, 24, 12, 1, 1),
    (62, 16, 8, 2, 1),
    (62, 16, 8, 1, 2),
    (60, 16, 8, 2, 2),
    (64, 16, 2, 1, 1),
    (64, 16, 0, 1, 1),
    (56, 24, 4, 1, 1),
    (48, 32, 4, 1, 1),
    (72, 8, 2, 1, 1),
    (63, 16, 4, 1, 2),
    (56, 24, 6, 1, 1),
    (48, 32, 8, 1, 1),
    (60, 20, 5, 1, 1),
    (52, 28, 6, 1, 1),
    (56, 24, 5, 1, 1),
    (52, 28, 4, 1, 1),
    (60, 20, 4, 1, 1),
    (56, 24, 8, 1, 1),
]

# Corner estimates: MIM corner and temperature, then the +-4 % box at typical
CORNERS = [("tt_27C_1v80", "typical", 27.0, 1.0, 1.0),
           ("ss_100C_1v70", "high", 100.0, 1.0, 1.0),
           ("ss_m20C_1v70", "high", -20.0, 1.0, 1.0),
           ("ff_100C_1v90", "low", 100.0, 1.0, 1.0),
           ("ff_m20C_1v90", "low", -20.0, 1.0, 1.0),
           ("Cr -4 %, C3 -4 %", "typical", 27.0, 0.96, 0.96),
           ("Cr -4 %, C3 +4 %", "typical", 27.0, 0.96, 1.04),
           ("Cr +4 %, C3 -4 %", "typical", 27.0, 1.04, 0.96),
           ("Cr +4 %, C3 +4 %", "typical", 27.0, 1.04, 1.04)]
MISMATCH_SEEDS = (1, 2)
SWEEP_CONVERSIONS = 800


def sizes_of(candidate):
    c2, c3, c3f, cr2, cr3 = candidate
    if C1_UNITS + c2 + c3 + cr2 + cr3 > UNITS_A_SIDE:
        raise ValueError("%s takes more than %d units a side" % (candidate, UNITS_A_SIDE))
    return {"c2_units": c2, "c3_units": c3, "c3f_units": c3f, "cr2_units": cr2, "cr3_units": cr3}


def ramp_codes(binary, values, weights, folder, label):
    """Noiseless ramp through the ROM arithmetic."""
    path = os.path.join(folder, label + ".params")
    params.write(path, params.with_noise(values, ()), [label])
    results = run.simulate(binary, path, run.ramp_inputs(), folder, label=label)
    return [weights.code(result.coarse, result.bits, result.last_sar == 1) for result in results]


def inl_curve(*ramps):
    """Error curves in 12-bit LSBs over the points that no ramp saturates."""
    inputs = run.ramp_inputs()
    keep = [index for index in range(len(inputs)) if all(0 < codes[index] < 16383 for codes in ramps)]
    if len(inputs) - len(keep) > len(inputs) // 100:
        raise run.RunError("%d of %d ramp codes saturated" % (len(inputs) - len(keep), len(inputs)))
    vin = [inputs[index] for index in keep]
    return [measure.inl_lsb12(vin, [codes[index] for index in keep]) for codes in ramps]


def noise_uv(binary, values, weights, folder, label):
    path = os.path.join(folder, label + ".params")
    params.write(path, values, [label])
    figures = {}
    for vin in run.NOISE_INPUTS:
        results = run.simulate(binary, path, [vin] * run.NOISE_FRAMES, folder, label=label)
        figures[vin] = measure.rms_noise_v([weights.code(result.coarse, result.bits, result.last_sar == 1)
                                            for result in results])
    return measure.worst(figures)[1] * 1e6


def evaluate(binary, sizes, weights, folder, tag):
    """Worst fine INL over the corner estimates, mismatch INL at tt, noise at ss 100 C."""
    fine = {}
    spread = {}
    for name, cap, temperature, cr_scale, c3_scale in CORNERS:
        values = design_params.estimate(cap_corner=cap, temperature_c=temperature, cr_scale=cr_scale,
                                        c3_scale=c3_scale, **sizes)
        curve, = inl_curve(ramp_codes(binary, values, weights, folder, tag + "_fine"))
        fine[name] = measure.peak(curve)
        spread[name] = math.sqrt(sum(value * value for value in curve) / len(curve))
    nominal = ramp_codes(binary, design_params.estimate(**sizes), weights, folder, tag + "_nominal")
    mismatch = []
    for seed in MISMATCH_SEEDS:
        values = design_params.estimate(mismatch_seed=seed, **sizes)
        curve, nominal_curve = inl_curve(ramp_codes(binary, values, weights, folder, tag + "_mismatch"), nominal)
        mismatch.append((measure.peak(curve), measure.difference_peak(curve, nominal_curve)))
    hot = design_params.estimate(cap_corner="high", temperature_c=100.0, **sizes)
    return fine, max(spread.values()), mismatch, noise_uv(binary, hot, weights, folder, tag + "_noise")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", required=True)
    parser.add_argument("--out", required=True, help="table of results")
    parser.add_argument("--conversions", type=int, default=SWEEP_CONVERSIONS, help="a training point")
    parser.add_argument("--only", type=int, nargs="+", help="candidate numbers to run")
    args = parser.parse_args(argv)

    binary = run.build(args.build)
    chosen = args.only or range(len(CANDIDATES))
    with open(args.out, "a") as table:
        for number in chosen:
            candidate = CANDIDATES[number]
            sizes = sizes_of(candidate)
            tag = "size%d" % number
            run.say("sweep: candidate %d, C2 %d, C3 %d (%d on node 2), Cr2 %d, Cr3 %d" % ((number,) + candidate))
            weights = fit_rom.fit(binary, fit_rom.training_points(sizes), args.build, args.conversions)
            fine, spread, mismatch, noise = evaluate(binary, sizes, weights, args.build, tag)
            worst_name, worst_fine = measure.worst(fine)
            line = ("%d | %d | %d | %d | %d | %d | %.3f (%s) | %.3f | %s | %s | %.1f"
                    % ((number,) + candidate + (worst_fine, worst_name, spread,
                                                " ".join("%.3f" % total for total, _ in mismatch),
                                                " ".join("%.3f" % part for _, part in mismatch), noise)))
            run.say("sweep: " + line)
            run.say("sweep: fine INL by corner: " + ", ".join("%s %.3f" % item for item in fine.items()))
            table.write(line + "\n")
            table.flush()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (run.RunError, params.ParamsError, OSError, ValueError) as error:
        print("sweep failed: %s" % error, file=sys.stderr)
        sys.exit(1)
