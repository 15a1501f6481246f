#!/usr/bin/env python3
"""Logic bench: the model's self-checking testbench and the controller's reset test."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ICARUS_WEIGHTS = "build/rtl/eurza_weights_icarus.sv"
CONTROLLER = "rtl/eurza_controller.sv"
MODEL = "model/eurza_model.sv"
ICARUS_FLAGS = ["-g2012", "-Wall", "-Wno-timescale", "-I", "tests/rtl"]
VERILATOR_FLAGS = ["--binary", "--timing", "-sv", "-O1", "--build-jobs", "1", "-Wno-fatal",
                   "-Wno-lint", "-Wno-style", "-Itests/rtl", "-CFLAGS", "-O1"]

SUMMARY = re.compile(r"^(\S+): (\d+) checks, (\d+) failures$")


class BenchError(RuntimeError):
    pass


def say(message):
    print("logic: " + message, file=sys.stderr, flush=True)


def parse_summary(text, bench, returncode):
    """Checks and failures from a bench's log; anything but one clean summary line is an error."""
    found = []
    for line in text.splitlines():
        if line.startswith(bench + ":") and " checks, " in line:
            match = SUMMARY.match(line.strip())
            if not match or match.group(1) != bench:
                raise BenchError("%s: summary line not understood: %r" % (bench, line))
            found.append((int(match.group(2)), int(match.group(3))))
    if len(found) != 1:
        raise BenchError("%s: %d summary lines, expected one" % (bench, len(found)))
    checks, failures = found[0]
    if checks == 0:
        raise BenchError("%s: made no checks" % bench)
    if returncode != 0 and failures == 0:
        raise BenchError("%s: exited with %d after reporting no failures" % (bench, returncode))
    return checks, failures


def total(results):
    """Sum of checks and of failures over the benches."""
    if not results:
        raise BenchError("no bench ran")
    return sum(checks for checks, _ in results), sum(failures for _, failures in results)


def run(command, log_path, what):
    say("%s: %s" % (what, " ".join(command)))
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    return result.returncode, text


def build_failed(what, log_path, text):
    raise BenchError("%s failed (see %s):\n%s" % (what, log_path, text[-2000:]))


def icarus_weights(folder):
    """Have make write the Icarus copy of the weight package, so one rule makes it."""
    returncode, text = run(["make", "--no-print-directory", ICARUS_WEIGHTS],
                           os.path.join(folder, "weights.log"), "weights for Icarus")
    if returncode != 0 or not os.path.exists(os.path.join(ROOT, ICARUS_WEIGHTS)):
        build_failed("the Icarus weight copy", os.path.join(folder, "weights.log"), text)
    return ICARUS_WEIGHTS


def model_params(folder):
    path = os.path.join(folder, "params.txt")
    log_path = os.path.join(folder, "params.log")
    returncode, text = run([sys.executable, "model/design_params.py", "--out", path], log_path,
                           "model parameters")
    if returncode != 0 or not os.path.exists(path):
        build_failed("model/design_params.py", log_path, text)
    return path


def run_icarus(bench, sources, folder, plusargs=()):
    image = os.path.join(folder, bench + ".vvp")
    log_path = os.path.join(folder, bench + ".build.log")
    returncode, text = run(["iverilog"] + ICARUS_FLAGS + ["-s", bench, "-o", image] + sources,
                           log_path, "building " + bench)
    if returncode != 0 or not os.path.exists(image):
        build_failed("Icarus build of " + bench, log_path, text)
    log_path = os.path.join(folder, bench + ".log")
    returncode, text = run(["vvp", "-n", image] + list(plusargs), log_path, "running " + bench)
    return parse_summary(text, bench, returncode)


def run_verilator(bench, sources, folder, plusargs=()):
    objects = os.path.join(folder, bench + "_verilated")
    log_path = os.path.join(folder, bench + ".build.log")
    binary = os.path.join(objects, "V" + bench)
    returncode, text = run(["verilator"] + VERILATOR_FLAGS + ["--top-module", bench, "--Mdir", objects]
                           + sources, log_path, "building " + bench)
    if returncode != 0 or not os.path.exists(binary):
        build_failed("Verilator build of " + bench, log_path, text)
    log_path = os.path.join(folder, bench + ".log")
    returncode, text = run([binary] + list(plusargs), log_path, "running " + bench)
    return parse_summary(text, bench, returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--simulator", choices=("icarus", "verilator"), default="icarus",
                        help="simulator for the model bench; the reset test always runs in Icarus")
    args = parser.parse_args(argv)

    folder = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    try:
        if not os.path.exists(os.path.join(ROOT, MODEL)):
            raise BenchError("%s is missing" % MODEL)
        weights = icarus_weights(folder)
        params = model_params(folder)
        results = []

        # Check the model's conversions and modes
        plusargs = ["+params=" + params]
        if args.simulator == "icarus":
            sources = [weights, CONTROLLER, MODEL, "tests/rtl/logic_bench.sv"]
            results.append(run_icarus("logic_bench", sources, folder, plusargs))
        else:
            sources = ["rtl/eurza_weights.sv", CONTROLLER, MODEL, "tests/rtl/logic_bench.sv"]
            results.append(run_verilator("logic_bench", sources, folder, plusargs))
        say("logic_bench: %d checks, %d failures" % results[-1])

        # Check the controller's outputs after reset
        results.append(run_icarus("reset_tb", [weights, CONTROLLER, "tests/rtl/reset_tb.sv"], folder))
        say("reset_tb: %d checks, %d failures" % results[-1])

        checks, failures = total(results)
    except BenchError as error:
        say("error: %s" % error)
        return 1
    print("failures = %d" % failures)
    print("checks = %d" % checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
