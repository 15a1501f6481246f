#!/usr/bin/env python3
"""Design-estimate model parameters."""

# These figures are a design estimate from the drawn sizes and the kit's MIM
# model, not an extraction. Transistor-level figures for sign-off come from the
# block simulations at each corner.

import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import params  # noqa: E402

BOLTZMANN = 1.380649e-23

# MIM unit, 6.175 x 6.175 um, area and fringe per kit corner (F/um2, F/um)
UNIT_SIDE_UM = 6.175
MIM_CORNERS = {"typical": (2.00e-15, 0.19e-15), "high": (2.231e-15, 0.35e-15), "low": (1.778e-15, 0.03e-15)}
BOTTOM_PLATE_PER_UNIT = 1.6e-15

C1_SEGMENT_UNITS = (3, 6, 12, 24, 48, 3, 3, 3)
C1_UNIT_SIGMA = 0.00074

# Estimated loads from the converter netlist: wires, switch junctions and overlap
WIRE_NODE1 = 20e-15
WIRE_NODE2 = 15e-15
WIRE_NODE3 = 15e-15
WIRE_CR = 5e-15
SWITCHES_NODE1 = 12e-15
SWITCHES_NODE2 = 9e-15
SWITCHES_NODE3 = 4e-15
SWITCHES_CR = 3e-15
COMPARATOR_INPUT = 0.21e-12

# Comparator noise at node 3 from the preamplifier's .noise, worst corner, from 1 Hz
COMPARATOR_NOISE_V = 76e-6

# Shares of its power in the model's parts, from the split at ss_100C_1v70
COMPARATOR_SHARES = {"noise_comparator_frame_v": 0.060, "noise_comparator_10khz_v": 0.051,
                     "noise_comparator_100khz_v": 0.056, "noise_comparator_1mhz_v": 0.089,
                     "noise_comparator_v": 0.744}
TRIM_STEP_V = 1.25e-3


def unit_capacitance(cap_corner):
    area, fringe = MIM_CORNERS[cap_corner]
    return area * UNIT_SIDE_UM ** 2 + fringe * 4 * UNIT_SIDE_UM


# Drawn loop sizes in units a side, as in the capacitor network's schematic
DRAWN = {"c2_units": 40, "c3_units": 36, "c3f_units": 7, "cr2_units": 1, "cr3_units": 2}


def estimate(c2_units=DRAWN["c2_units"], c3_units=DRAWN["c3_units"], c3f_units=DRAWN["c3f_units"],
             cr2_units=DRAWN["cr2_units"], cr3_units=DRAWN["cr3_units"], cap_corner="typical",
             temperature_c=27.0, cr_scale=1.0, c3_scale=1.0, mismatch_seed=None, offset_v=0.0,
             trim_step_v=TRIM_STEP_V, comparator_noise_v=COMPARATOR_NOISE_V, seed=1,
             vrefp=1.35, vrefn=0.45, vcm=0.9):
    if not 0 <= c3f_units <= c3_units:
        raise ValueError("the feedforward half takes %s of %s C3 units" % (c3f_units, c3_units))
    unit = unit_capacitance(cap_corner)
    values = {"temperature_c": temperature_c, "vrefp": vrefp, "vrefn": vrefn, "vcm": vcm, "seed": seed,
              "offset_v": offset_v, "trim_step_v": trim_step_v}

    # Draw one factor a C1 unit, each side on its own
    draw = numpy.random.default_rng(mismatch_seed) if mismatch_seed is not None else None
    for side in params.SIDES:
        for segment, units in enumerate(C1_SEGMENT_UNITS):
            factors = 1.0 + C1_UNIT_SIGMA * draw.standard_normal(units) if draw else numpy.ones(units)
            values["c1_%d_%s" % (segment, side)] = unit * float(factors.sum())
        values["c1_par_%s" % side] = WIRE_NODE1 + SWITCHES_NODE1
        values["c2_%s" % side] = c2_units * unit
        values["c2_par_%s" % side] = WIRE_NODE2 + SWITCHES_NODE2 + c3f_units * BOTTOM_PLATE_PER_UNIT
        values["c3f_%s" % side] = c3f_units * unit * c3_scale
        values["c3g_%s" % side] = (c3_units - c3f_units) * unit * c3_scale
        values["c3_par_%s" % side] = WIRE_NODE3 + SWITCHES_NODE3 + COMPARATOR_INPUT
        values["cr2_%s" % side] = (cr2_units * unit + WIRE_CR + SWITCHES_CR) * cr_scale
        values["cr3_%s" % side] = (cr3_units * unit + WIRE_CR + SWITCHES_CR) * cr_scale

    # Estimate kT/C of each switching event, differential
    kt = BOLTZMANN * (temperature_c + 273.15)
    groups = {side: reset_groups(values, side) for side in params.SIDES}
    values["noise_reset_v"] = math.sqrt(2 * kt / min(group[0] for group in groups.values()))
    values["noise_reset2_v"] = math.sqrt(2 * kt / min(group[1] for group in groups.values()))
    values["noise_cr2_v"] = math.sqrt(2 * kt / values["cr2_p"])
    values["noise_cr3_v"] = math.sqrt(2 * kt / values["cr3_p"])
    values["noise_chain_v"] = math.sqrt(2 * kt * max(1 / group[2] + 1 / group[3] for group in groups.values()))
    for name, share in COMPARATOR_SHARES.items():
        values[name] = comparator_noise_v * math.sqrt(share)
    return values


def reset_groups(values, side):
    """Capacitances of the groups that the reset and the chain's opening leave.

    The reset leaves nodes 1 and 3, joined with Cr3, and node 2 with Cr2. The
    chain's opening parts node 1 from node 3 with Cr3. C3F is counted in full
    on each side of it.
    """
    def cap(*names):
        return sum(values["%s_%s" % (name, side)] for name in names)

    node1 = cap(*("c1_%d" % segment for segment in range(len(C1_SEGMENT_UNITS)))) + cap("c1_par")
    node3 = cap("c3g", "c3_par", "c3f", "cr3")
    return node1 + node3, cap("c2", "c2_par", "c3f", "cr2"), node1, node3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--c2", type=int, default=DRAWN["c2_units"], help="C2 units")
    parser.add_argument("--c3", type=int, default=DRAWN["c3_units"], help="C3 units")
    parser.add_argument("--c3f", type=int, default=DRAWN["c3f_units"], help="units of C3 with the bottom plate on node 2")
    parser.add_argument("--cr2", type=int, default=DRAWN["cr2_units"], help="Cr2 units")
    parser.add_argument("--cr3", type=int, default=DRAWN["cr3_units"], help="Cr3 units")
    parser.add_argument("--cap", choices=sorted(MIM_CORNERS), default="typical", help="kit MIM corner")
    parser.add_argument("--temperature", type=float, default=27.0)
    parser.add_argument("--cr-scale", type=float, default=1.0, help="factor on Cr2 and Cr3")
    parser.add_argument("--c3-scale", type=float, default=1.0, help="factor on both halves of C3")
    parser.add_argument("--mismatch-seed", type=int, help="draw C1 unit mismatch from this seed")
    parser.add_argument("--offset", type=float, default=0.0, help="comparator threshold at TRIM 8 (V)")
    parser.add_argument("--trim-step", type=float, default=TRIM_STEP_V)
    parser.add_argument("--comparator-noise", type=float, default=COMPARATOR_NOISE_V)
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    args = parser.parse_args(argv)

    values = estimate(args.c2, args.c3, args.c3f, args.cr2, args.cr3, args.cap, args.temperature,
                      args.cr_scale, args.c3_scale, args.mismatch_seed, args.offset, args.trim_step,
                      args.comparator_noise, args.seed)
    mismatch = "C1 mismatch seed %d" % args.mismatch_seed if args.mismatch_seed is not None else "no mismatch"
    header = ["Design estimate from drawn sizes, not extracted",
              "C2 %d, C3 %d (%d on node 2), Cr2 %d, Cr3 %d units; MIM %s; %g C; Cr x%g, C3 x%g; %s"
              % (args.c2, args.c3, args.c3f, args.cr2, args.cr3, args.cap, args.temperature,
                 args.cr_scale, args.c3_scale, mismatch)]
    params.write(args.out, values, header)
    print("design_params: wrote %s (%s)" % (args.out, header[1]))


if __name__ == "__main__":
    main()
