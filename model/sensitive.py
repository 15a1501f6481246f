#!/usr/bin/env python3
"""Inputs most sensitive to the P1 transfer, and their transistor check."""

import argparse
import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import params  # noqa: E402
import rom  # noqa: E402
import run  # noqa: E402

# A change of the charge that node 1 gives up through P1, about the size of
# the transfer that Cr2's AC capacitance once left out
TRANSFER_CHANGE = 0.02
COARSE_STEP_V = measure.FULL_SCALE_V / 32
CHOSEN = 2
AIM_CODES = 2


class SensitiveError(RuntimeError):
    pass


def corner_of(path):
    """Corner name of an extracted params file, from the run folder it lies in."""
    return os.path.basename(os.path.dirname(os.path.abspath(path)))


def with_transfer(values, factor):
    """Same parameters with Cr2 as node 1 sees it through P1 scaled by factor."""
    changed = dict(values)
    for side in params.SIDES:
        changed["cr2_" + side] = values["cr2_" + side] * factor
    return changed


def pick_inputs(inputs, moves, count=CHOSEN, apart=COARSE_STEP_V):
    """Inputs whose code moves most, each more than a coarse step from those chosen before."""
    if len(inputs) != len(moves):
        raise SensitiveError("%d inputs but %d code changes" % (len(inputs), len(moves)))
    chosen = []
    for index in sorted(range(len(inputs)), key=lambda index: (-moves[index], index)):
        if all(abs(inputs[index] - inputs[other]) > apart for other in chosen):
            chosen.append(index)
        if len(chosen) == count:
            return chosen
    raise SensitiveError("fewer than %d inputs lie a coarse step apart" % count)


def command_find(args):
    paths = sorted(args.params)
    if not paths:
        raise SensitiveError("no params files")
    weights = rom.read(os.path.join(run.ROOT, "rtl/eurza_weights.sv"))
    inputs = [vin for vin in run.ramp_inputs() if abs(vin) < args.limit]
    session = run.Session(args.build)
    moves = [0.0] * len(inputs)
    try:
        for path in paths:
            corner = corner_of(path)
            values = params.read(path)
            run.say("sensitive: %d inputs at %s, Cr2 through P1 x1 and x%.2f" % (len(inputs), corner,
                                                                                1 + TRANSFER_CHANGE))
            _, base = run.noiseless_codes(session.binary, values, weights, session.folder, corner + "_base", inputs)
            _, moved = run.noiseless_codes(session.binary, with_transfer(values, 1 + TRANSFER_CHANGE), weights,
                                           session.folder, corner + "_moved", inputs)
            for index, (first, second) in enumerate(zip(base, moved)):
                moves[index] += abs(second - first)
    finally:
        session.close()
    chosen = pick_inputs(inputs, moves)
    for index in chosen:
        run.say("sensitive: %.4f V moves %.0f codes summed over %d corners" % (inputs[index], moves[index],
                                                                            len(paths)))
    print(",".join("%.4f" % inputs[index] for index in chosen))
    return 0


TRANSISTOR = re.compile(r"^transistor code (\d+) \(coarse (\d+), fine (\d+)\)$", re.M)
MODEL = re.compile(r"^model code (\d+) \(coarse (\d+), fine (\d+)\)$", re.M)
RUN_FOLDER = re.compile(r"^(?P<corner>.+)_vin_(?P<vin>-?[0-9.]+)$")


def read_run(folder):
    """Corner, input and both codes of one model bench run with a transistor conversion, from its command log."""
    name = os.path.basename(folder.rstrip("/"))
    match = RUN_FOLDER.match(name)
    if not match:
        raise SensitiveError("run folder %s names no corner and input" % folder)
    log = os.path.join(folder, "command.log")
    if not os.path.exists(log):
        raise SensitiveError("no command.log in %s" % folder)
    with open(log, errors="replace") as handle:
        text = handle.read()
    transistor = TRANSISTOR.findall(text)
    model = MODEL.findall(text)
    if len(transistor) != 1 or len(model) != 1:
        raise SensitiveError("%s holds %d transistor and %d model codes, not one each" % (log, len(transistor),
                                                                                         len(model)))
    return match.group("corner"), float(match.group("vin")), int(transistor[0][0]), int(model[0][0])


def command_compare(args):
    folders = sorted(path for path in glob.glob(os.path.join(args.runs, "*")) if os.path.isdir(path))
    if not folders:
        raise SensitiveError("no run folders in %s" % args.runs)
    rows = [read_run(folder) for folder in folders]
    expected = len(args.corners) * len(args.inputs)
    seen = {(corner, round(vin, 4)) for corner, vin, _, _ in rows}
    missing = [(corner, vin) for corner in args.corners for vin in args.inputs if (corner, round(vin, 4)) not in seen]
    if missing or len(rows) != expected:
        raise SensitiveError("%d runs for %d corners and inputs, missing %s" % (len(rows), expected, missing))
    print("| corner | input (V) | transistor CODE | model CODE | ideal | model less transistor |")
    print("|---|---|---|---|---|---|")
    worst = 0
    for corner, vin, transistor, model in sorted(rows):
        worst = max(worst, abs(model - transistor))
        print("| %s | %.4f | %d | %d | %.1f | %+d |" % (corner, vin, transistor, model, measure.ideal_code(vin),
                                                       model - transistor))
    print()
    print("largest difference = %d codes (aim %d)" % (worst, AIM_CODES))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    find = commands.add_parser("find", help="the inputs whose model code moves most with the P1 transfer")
    find.add_argument("--params", nargs="+", required=True, help="extracted params.txt of each corner")
    find.add_argument("--limit", type=float, default=0.87, help="largest input magnitude (V)")
    find.add_argument("--build")
    find.set_defaults(handler=command_find)

    compare = commands.add_parser("compare", help="transistor against model codes of the model bench's runs")
    compare.add_argument("--runs", required=True, help="folder holding one run folder per corner and input")
    compare.add_argument("--corners", nargs="+", required=True)
    compare.add_argument("--inputs", type=float, nargs="+", required=True)
    compare.set_defaults(handler=command_compare)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (SensitiveError, run.RunError, params.ParamsError, rom.RomError, OSError, ValueError) as error:
        print("sensitive failed: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
