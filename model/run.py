#!/usr/bin/env python3
"""Eurza model runner."""

import argparse
import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure  # noqa: E402
import params  # noqa: E402
import rom  # noqa: E402

SOURCES = ["model/eurza_model_tb.sv", "model/eurza_model.sv", "rtl/eurza_weights.sv", "rtl/eurza_controller.sv"]
TOP = "eurza_model_tb"
VERILATOR_FLAGS = ["--binary", "--timing", "-sv", "-O3", "--build-jobs", "2", "-Wno-fatal",
                   "--top-module", TOP, "-CFLAGS", "-O1"]
ICARUS_FLAGS = ["-g2012", "-Wno-timescale", "-s", TOP]

INL_POINTS = 16384
RAMP_SEED = 1

# Sixteen inputs across the coarse step from 0 V, at least 500 conversions each
COARSE_STEP_V = measure.FULL_SCALE_V / 32
NOISE_INPUTS = tuple(round((index + 0.5) * COARSE_STEP_V / 16, 9) for index in range(16))
NOISE_FRAMES = 500
NOISE_SOURCES = ("reset", "chain", "cr2", "cr3", "comparator")
QUANTIZATION_POINTS = 8000
QUANTIZATION_SEED = 32
TRIM_OFFSETS_V = (-0.0097, -0.0052, 0.0004, 0.0031, 0.0094)
TRIM_FRAMES = 4


class RunError(RuntimeError):
    pass


ICARUS_WEIGHTS = "build/rtl/eurza_weights_icarus.sv"


def say(message):
    print("model: " + message, file=sys.stderr, flush=True)


def check_build_folder(folder):
    """A build folder outside the sources: a temporary one, or one under build/."""
    folder = os.path.abspath(folder)
    inside = os.path.commonpath([folder, ROOT]) == ROOT
    if inside and os.path.commonpath([folder, os.path.join(ROOT, "build")]) != os.path.join(ROOT, "build"):
        raise RunError("build folder %s lies in the sources; use one under build/ or outside" % folder)
    return folder


def icarus_weights(folder):
    """Have make write the Icarus copy of the weight package, so one rule makes it.

    Icarus 13 rejects array parameters, so that copy declares WEIGHT as a const.
    """
    log_path = os.path.join(folder, "weights.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["make", "-C", ROOT, "--no-print-directory", ICARUS_WEIGHTS],
                                stdout=log, stderr=subprocess.STDOUT)
    path = os.path.join(ROOT, ICARUS_WEIGHTS)
    if result.returncode != 0 or not os.path.exists(path):
        raise RunError("make could not write %s (see %s)" % (ICARUS_WEIGHTS, log_path))
    return path


def build(folder, simulator="verilator"):
    """Compile the bench, the model and the controller; return the command that runs it."""
    folder = check_build_folder(folder)
    os.makedirs(folder, exist_ok=True)
    sources = [os.path.join(ROOT, path) for path in SOURCES]
    log_path = os.path.join(folder, "build.log")
    started = time.time()
    if simulator == "verilator":
        objects = os.path.join(folder, "verilated")
        command = ["verilator"] + VERILATOR_FLAGS + ["--Mdir", objects] + sources
        binary = [os.path.join(objects, "V" + TOP)]
    elif simulator == "icarus":
        image = os.path.join(folder, TOP + ".vvp")
        sources = [icarus_weights(folder) if path.endswith("eurza_weights.sv") else path for path in sources]
        command = ["iverilog"] + ICARUS_FLAGS + ["-o", image] + sources
        binary = ["vvp", "-n", image]
    else:
        raise RunError("unknown simulator %r" % simulator)
    # Keep a build that is newer than its sources and made by the same command
    stamp = os.path.join(folder, simulator + ".command")
    if os.path.exists(binary[-1]) and os.path.exists(stamp):
        with open(stamp) as handle:
            same = handle.read() == " ".join(command)
        built = os.path.getmtime(binary[-1])
        if same and all(os.path.getmtime(path) < built for path in sources + [os.path.abspath(__file__)]):
            say("%s build in %s is up to date" % (simulator, folder))
            return binary
    say("building with %s in %s" % (simulator, folder))
    if simulator == "verilator":
        shutil.rmtree(objects, ignore_errors=True)
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0 or not os.path.exists(binary[-1]):
        with open(log_path) as log:
            tail = log.read()[-3000:]
        raise RunError("%s build failed (see %s):\n%s" % (simulator, log_path, tail))
    with open(stamp, "w") as handle:
        handle.write(" ".join(command))
    say("built in %.1f s" % (time.time() - started))
    return binary


class Result:
    __slots__ = ("vin", "code", "coarse", "fine", "over", "last_sar", "bits")

    def __init__(self, vin, code, coarse, fine, over, last_sar, bits):
        self.vin, self.code, self.coarse, self.fine = vin, code, coarse, fine
        self.over, self.last_sar, self.bits = over, last_sar, bits


def parse_results(text, expected, decisions=128):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 8:
            raise RunError("result line %d has %d fields: %r" % (number, len(fields), line))
        try:
            vin = float(fields[0])
            code, coarse, fine, over, last_sar, count = (int(field) for field in fields[1:7])
        except ValueError:
            raise RunError("result line %d is not numeric: %r" % (number, line))
        bits = fields[7]
        if count != decisions or len(bits) != 128 or set(bits) - set("01"):
            raise RunError("result line %d holds %d decisions, not %d" % (number, count, decisions))
        rows.append(Result(vin, code, coarse, fine, over, last_sar, [int(bit) for bit in bits]))
    if len(rows) != expected:
        raise RunError("%d results for %d inputs" % (len(rows), expected))
    return rows


def simulate(binary, params_path, inputs, folder, mode=0, trim=8, label="run"):
    """Convert each input in its own frame; return one Result a frame."""
    params.read(params_path)
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    inputs_path = os.path.join(folder, label + ".inputs")
    out_path = os.path.join(folder, label + ".results")
    with open(inputs_path, "w") as handle:
        handle.write("".join("%.9f\n" % value for value in inputs))
    if os.path.exists(out_path):
        os.remove(out_path)
    command = binary + ["+params=" + os.path.abspath(params_path), "+inputs=" + inputs_path,
                        "+out=" + out_path, "+mode=%d" % mode, "+trim=%d" % trim]
    log_path = os.path.join(folder, label + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or "Fatal" in text or "eurza_model_tb: finished" not in text:
        raise RunError("simulation %s failed (see %s):\n%s" % (label, log_path, text[-2000:]))
    with open(out_path) as handle:
        # Coarse-only frames have no fine cycles
        return parse_results(handle.read(), len(inputs), 0 if mode == 3 else 128)


def derived_params(values, folder, name, **changes):
    copy = dict(values)
    copy.update(changes)
    path = os.path.join(folder, name + ".params")
    params.write(path, copy, ["Derived by model/run.py: " + name])
    return path


def noiseless(values):
    return params.with_noise(values, ())


class Session:
    """One build and a run folder for one command."""

    def __init__(self, build_folder, simulator="verilator"):
        self.temporary = None
        if build_folder is None:
            self.temporary = tempfile.mkdtemp(prefix="eurza_model_")
            build_folder = self.temporary
        self.folder = check_build_folder(build_folder)
        self.binary = build(self.folder, simulator)

    def close(self):
        if self.temporary:
            shutil.rmtree(self.temporary, ignore_errors=True)


def command_convert(args):
    values = params.read(args.params)
    session = Session(args.build, args.simulator)
    try:
        path = derived_params(noiseless(values), session.folder, "convert")
        result, = simulate(session.binary, path, [args.vin], session.folder, args.mode, args.trim, "convert")
    finally:
        session.close()
    print("code = %d" % result.code)
    print("coarse = %d" % result.coarse)
    print("fine = %d" % result.fine)


# About a quarter of a coarse step
MISMATCH_WINDOW_CODES = 128


def ramp_inputs(points=INL_POINTS, seed=RAMP_SEED):
    """Inputs of a ramp over every 14-bit code, each at a seeded random place within its code's share."""
    if points < 1:
        raise RunError("a ramp of %d points" % points)
    draw = random.Random(seed)
    span = measure.CODES_14 / points
    # Code c covers ideal codes from c - 0.5 to c + 0.5
    return [((index + draw.random()) * span - 0.5 - measure.MID_CODE) * measure.CODE_V for index in range(points)]


def noiseless_codes(binary, values, weights, folder, label, inputs):
    """Noiseless conversions of the inputs, and each one's CODE formed by the given ROM from its decisions."""
    path = derived_params(noiseless(values), folder, label)
    results = simulate(binary, path, inputs, folder, label=label)
    return results, [weights.code(result.coarse, result.bits, result.last_sar == 1) for result in results]


def ramp_error(binary, values, weights, folder, label, check=False):
    """Error of a noiseless ramp over every code in 12-bit LSBs, saturated codes left out.

    With check, the model's own CODE must equal the ROM arithmetic, which
    holds when weights are the ROM that the model was built with.
    """
    inputs = ramp_inputs()
    results, codes = noiseless_codes(binary, values, weights, folder, label, inputs)
    if check:
        check_codes(results, weights, label)
    keep = [index for index, result in enumerate(results) if not result.over]
    if len(inputs) - len(keep) > len(inputs) // 100:
        raise RunError("%s: %d of %d ramp codes saturated" % (label, len(inputs) - len(keep), len(inputs)))
    return measure.inl_lsb12([inputs[index] for index in keep], [codes[index] for index in keep])


def check_codes(results, weights, label):
    """The controller's CODE must equal the ROM arithmetic on its own decisions."""
    wrong = [result for result in results
             if result.code != weights.code(result.coarse, result.bits, result.last_sar == 1)]
    if wrong:
        first = wrong[0]
        raise RunError("%s: %d codes differ from the ROM arithmetic, first at %.6f V (CODE %d, ROM %d)"
                       % (label, len(wrong), first.vin, first.code,
                          weights.code(first.coarse, first.bits, first.last_sar == 1)))


def command_inl(args):
    values = params.read(args.params)
    nominal = params.read(args.nominal) if args.nominal else None
    weights = rom.read(os.path.join(ROOT, "rtl/eurza_weights.sv"))
    os.makedirs(args.out, exist_ok=True)
    if args.points < INL_POINTS:
        raise RunError("the ramp needs at least %d points, not %d" % (INL_POINTS, args.points))
    inputs = ramp_inputs(args.points, args.ramp_seed)
    session = Session(args.build, args.simulator)
    try:
        say("ramp of %d points with %s" % (len(inputs), args.params))
        path = derived_params(noiseless(values), session.folder, "inl")
        ramp = simulate(session.binary, path, inputs, session.folder, label="inl")
        check_codes(ramp, weights, "ramp")
        fine_ramp = None
        if nominal:
            say("ramp of %d points with %s" % (len(inputs), args.nominal))
            path = derived_params(noiseless(nominal), session.folder, "inl_nominal")
            fine_ramp = simulate(session.binary, path, inputs, session.folder, label="inl_nominal")
            check_codes(fine_ramp, weights, "nominal ramp")
    finally:
        session.close()

    # Leave out saturated codes at the ends
    keep = [index for index, result in enumerate(ramp)
            if not result.over and not (fine_ramp and fine_ramp[index].over)]
    dropped = len(inputs) - len(keep)
    if dropped > len(inputs) // 100:
        raise RunError("%d of %d ramp codes saturated" % (dropped, len(inputs)))
    vin = [inputs[index] for index in keep]
    error = measure.inl_lsb12(vin, [ramp[index].code for index in keep])
    fine_error = measure.inl_lsb12(vin, [fine_ramp[index].code for index in keep]) if fine_ramp else None

    with open(os.path.join(args.out, "inl.csv"), "w") as handle:
        handle.write("vin_v,code,error_lsb12,fine_error_lsb12\n")
        for row, index in enumerate(keep):
            handle.write("%.9f,%d,%.5f,%s\n" % (inputs[index], ramp[index].code, error[row],
                                                "%.5f" % fine_error[row] if fine_error else ""))
    say("%d points, %d saturated left out, wrote %s" % (len(inputs), dropped, os.path.join(args.out, "inl.csv")))
    print("inl_lsb12 = %.4f" % measure.peak(error))
    if fine_error:
        window = max(1, round(MISMATCH_WINDOW_CODES * len(inputs) / measure.CODES_14))
        print("inl_fine_lsb12 = %.4f" % measure.peak(fine_error))
        print("inl_mismatch_lsb12 = %.4f" % measure.smoothed_difference_peak(error, fine_error, window))
        say("mismatch part: difference of the two ramps averaged over %d points (%.1f mV)"
            % (window, window * measure.FULL_SCALE_V / len(inputs) * 1e3))
    else:
        say("no --nominal params, so the fine and mismatch parts are not measured")


def noise_runs(binary, values, folder, frames, parts, weights=None):
    """Codes by input with every source on, and with each source off in turn.

    The codes are the model's own, or those that weights form from the
    decisions, for a ROM other than the one the model was built with.
    """
    inputs = [vin for vin in NOISE_INPUTS for _ in range(frames)]
    runs = [("all", values)]
    if parts:
        runs += [(source, params.without(values, source)) for source in NOISE_SOURCES]
    codes = {}
    for label, kept in runs:
        path = derived_params(kept, folder, "noise_" + label)
        say("%d conversions at each of %d inputs from %.4f to %.4f V, %s" % (
            frames, len(NOISE_INPUTS), NOISE_INPUTS[0], NOISE_INPUTS[-1],
            "every noise source" if label == "all" else "without " + label))
        by_input = {}
        for result in simulate(binary, path, inputs, folder, label="noise_" + label):
            code = result.code if weights is None else weights.code(result.coarse, result.bits, result.last_sar == 1)
            by_input.setdefault(result.vin, []).append(code)
        if len(by_input) != len(NOISE_INPUTS):
            raise RunError("noise run %s returned %d inputs, not %d" % (label, len(by_input), len(NOISE_INPUTS)))
        codes[label] = by_input
    return codes


def quantization_spread_v(binary, values, folder, points=QUANTIZATION_POINTS):
    """Rms of noiseless codes about their best-fit line, at seeded inputs across the noise runs' coarse step."""
    draw = random.Random(QUANTIZATION_SEED)
    inputs = [draw.uniform(0.0, COARSE_STEP_V) for _ in range(points)]
    path = derived_params(noiseless(values), folder, "noise_quantization")
    say("%d noiseless conversions at seeded inputs across the same coarse step" % points)
    results = simulate(binary, path, inputs, folder, label="noise_quantization")
    vin = [result.vin for result in results]
    codes = [result.code for result in results]
    slope, intercept = measure.best_fit_line(vin, codes)
    squares = sum((code - intercept - slope * volts) ** 2 for volts, code in zip(vin, codes))
    return math.sqrt(squares / (len(codes) - 2)) * measure.CODE_V


def command_noise(args):
    values = params.read(args.params)
    os.makedirs(args.out, exist_ok=True)
    if args.frames < NOISE_FRAMES:
        raise RunError("noise needs at least %d conversions an input, not %d" % (NOISE_FRAMES, args.frames))
    session = Session(args.build, args.simulator)
    try:
        codes = noise_runs(session.binary, values, session.folder, args.frames, args.parts)
        quantization = quantization_spread_v(session.binary, values, session.folder) if args.parts else None
    finally:
        session.close()

    with open(os.path.join(args.out, "noise.csv"), "w") as handle:
        handle.write("vin_v,run,code\n")
        for label, by_input in codes.items():
            for vin, values_at in sorted(by_input.items()):
                handle.write("".join("%.9f,%s,%d\n" % (vin, label, code) for code in values_at))

    # Pool every conversion about its own input's mean
    total, freedom = measure.pooled_noise_v(codes["all"])
    upper = measure.rms_upper_bound(total, freedom)
    for vin, values_at in sorted(codes["all"].items()):
        print("input %.6f V: %.1f uV rms over %d conversions" % (vin, measure.rms_noise_v(values_at) * 1e6,
                                                                  len(values_at)))
    print("noise_uv = %.2f" % (total * 1e6))
    print("noise_upper_uv = %.2f" % (upper * 1e6))
    say("pooled over %d conversions at %d inputs, %d degrees of freedom; 95 %% upper bound from chi-square"
        % (freedom + len(codes["all"]), len(codes["all"]), freedom))

    # Each part is the total less the run without that source, on the same draws
    if not args.parts:
        return
    parts = []
    for source in NOISE_SOURCES:
        without, _ = measure.pooled_noise_v(codes[source])
        parts.append(measure.source_part(total, without))
        print("noise_%s_uv = %.2f" % (source, parts[-1] * 1e6))
        say("without %s: %.1f uV rms, so the part's variance is %.0f +- %.0f uV^2 (one standard error)"
            % (source, without * 1e6, (total ** 2 - without ** 2) * 1e12,
               measure.variance_difference_error(codes["all"], codes[source]) * 1e12))

    # What no single source holds: the code's own quantization, which any noise randomizes
    held = measure.held_variance(parts)
    print("noise_shared_uv = %.2f" % (measure.shared_part(total, parts) * 1e6))
    print("noise_quantization_uv = %.2f" % (quantization * 1e6))
    say("the parts hold %.1f %% of the total's variance; with the noiseless quantization spread, %.1f %%"
        % (100 * held / total ** 2, 100 * (held + quantization ** 2) / total ** 2))


def command_trim(args):
    values = params.read(args.params)
    weights = rom.read(os.path.join(ROOT, "rtl/eurza_weights.sv"))
    os.makedirs(args.out, exist_ok=True)
    offsets = args.offsets or list(TRIM_OFFSETS_V)
    if len(offsets) < 5:
        raise RunError("the trim search needs at least five offsets, not %d" % len(offsets))
    step = values["trim_step_v"]
    session = Session(args.build, args.simulator)
    table = []
    try:
        for offset in offsets:
            path = derived_params(values, session.folder, "trim", offset_v=offset)
            means = {}
            for trim in range(16):
                results = simulate(session.binary, path, [0.0] * args.frames, session.folder,
                                   mode=1, trim=trim, label="trim")
                fines = []
                for result in results:
                    fine = weights.fine(result.bits, True)
                    if result.coarse != 16 or fine != result.fine:
                        raise RunError("MODE 01 at TRIM %d gave k %d and FINE %d, the ROM %d"
                                       % (trim, result.coarse, result.fine, fine))
                    fines.append(fine)
                means[trim] = sum(fines) / len(fines)
            chosen = measure.pick_trim(means)
            best = measure.best_trim(offset, step)
            table.append((offset, chosen, best, means))
            say("offset %+.2f mV: TRIM %d chosen, residual %+.3f mV; best TRIM %d, residual %+.3f mV"
                % (offset * 1e3, chosen, measure.residual_offset_v(offset, step, chosen) * 1e3,
                   best, measure.residual_offset_v(offset, step, best) * 1e3))
    finally:
        session.close()

    with open(os.path.join(args.out, "trim.csv"), "w") as handle:
        handle.write("offset_v,trim,fine_mean,chosen,best,residual_v\n")
        for offset, chosen, best, means in table:
            for trim in range(16):
                handle.write("%.6f,%d,%.3f,%d,%d,%.6f\n" % (offset, trim, means[trim], trim == chosen,
                                                          trim == best,
                                                          measure.residual_offset_v(offset, step, trim)))
    print("offset_mv chosen residual_mv best best_residual_mv")
    for offset, chosen, best, _ in table:
        print("%+.2f %d %+.3f %d %+.3f" % (offset * 1e3, chosen,
                                          measure.residual_offset_v(offset, step, chosen) * 1e3,
                                          best, measure.residual_offset_v(offset, step, best) * 1e3))
    excess = max(abs(measure.residual_offset_v(offset, step, chosen))
                 - abs(measure.residual_offset_v(offset, step, best)) for offset, chosen, best, _ in table)
    print("trim_excess_mv = %.4f" % (excess * 1e3))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    convert = commands.add_parser("convert", help="one noiseless conversion")
    convert.add_argument("--params", required=True)
    convert.add_argument("--vin", type=float, required=True)
    convert.add_argument("--mode", type=int, default=0, choices=range(4))
    convert.add_argument("--trim", type=int, default=8, choices=range(16))
    convert.add_argument("--build")
    convert.set_defaults(handler=command_convert)

    inl = commands.add_parser("inl", help="noiseless ramp against its best-fit line")
    inl.add_argument("--params", required=True)
    inl.add_argument("--nominal", help="params of the same corner without mismatch")
    inl.add_argument("--out", required=True)
    inl.add_argument("--points", type=int, default=INL_POINTS)
    inl.add_argument("--ramp-seed", type=int, default=RAMP_SEED, help="seed of the places within each code")
    inl.add_argument("--build")
    inl.set_defaults(handler=command_inl)

    noise = commands.add_parser("noise", help="repeated conversions across a coarse step")
    noise.add_argument("--params", required=True)
    noise.add_argument("--out", required=True)
    noise.add_argument("--frames", type=int, default=NOISE_FRAMES, help="conversions an input")
    noise.add_argument("--parts", action="store_true", help="also run without each source in turn")
    noise.add_argument("--build")
    noise.set_defaults(handler=command_noise)

    trim = commands.add_parser("trim", help="the tester's trim search in MODE 01")
    trim.add_argument("--params", required=True)
    trim.add_argument("--out", required=True)
    trim.add_argument("--offsets", type=float, nargs="+", help="comparator offsets to try (V)")
    trim.add_argument("--frames", type=int, default=TRIM_FRAMES)
    trim.add_argument("--build")
    trim.set_defaults(handler=command_trim)

    for command in (convert, inl, noise, trim):
        command.add_argument("--simulator", choices=("verilator", "icarus"), default="verilator")

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (RunError, params.ParamsError, OSError, ValueError) as error:
        print("model run failed: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
