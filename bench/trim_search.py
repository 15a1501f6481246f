"""Comparator trim search."""

import json
import os
import subprocess
import sys

CODES = 16
MIDDLE_CODE = 8
STEP_MV = 1.25
HALF_WINDOW_MV = 8.0
STEPS = 7

PERIOD_NS = 125.0
HALF_NS = 62.5
SETTLE_NS = 17.5
READ_NS = 40.0
INPUT_EDGE_NS = 2.0
TRIM_EDGE_NS = 2.0
STROBE_EDGE_NS = 0.2
MAX_STEP_NS = 20.0

STATE = "trim_state.json"
WAVE = "trim_wave.txt"
PLAN = "trim_plan.cir"


def start_bounds(codes=CODES, step=STEP_MV, half=HALF_WINDOW_MV):
    """Window of each code about the nominal trim line, wide enough for the untrimmed offset."""
    bounds = []
    for code in range(codes):
        centre = -step * (code - MIDDLE_CODE)
        bounds.append((centre - half, centre + half))
    return bounds


def levels(bounds):
    return [(low + high) / 2 for low, high in bounds]


def bisect_step(bounds, decisions):
    """Halve each code's interval; a high decision puts the offset below the level."""
    if len(bounds) != len(decisions):
        raise ValueError("%d intervals but %d decisions" % (len(bounds), len(decisions)))
    updated = []
    for (low, high), above in zip(bounds, decisions):
        level = (low + high) / 2
        updated.append((low, level) if above else (level, high))
    return updated


def final_offsets(bounds, start=None):
    """Centre of each interval, refusing an offset that never left its starting window."""
    start = start or start_bounds(len(bounds))
    if len(start) != len(bounds):
        raise ValueError("%d intervals but %d windows" % (len(bounds), len(start)))
    for code, ((low, high), (first, last)) in enumerate(zip(bounds, start)):
        if low <= first or high >= last:
            raise ValueError("offset of code %d lies outside %g to %g mV" % (code, first, last))
    return levels(bounds)


def search(decide, codes=CODES, steps=STEPS):
    """Bisect every code at once; decide(levels) returns one decision a code."""
    bounds = start_bounds(codes)
    for _ in range(steps):
        bounds = bisect_step(bounds, decide(levels(bounds)))
    return final_offsets(bounds)


def best_code(offsets):
    """Return the code with the smallest offset magnitude."""
    return min(range(len(offsets)), key=lambda code: abs(offsets[code]))


def offset_over_range(offsets, middle=MIDDLE_CODE):
    """Mid-code offset over the trim's reach toward cancelling it, signed."""
    centre = offsets[middle]
    ends = (offsets[0], offsets[-1])
    if centre >= 0:
        reach = centre - min(ends)
    else:
        reach = max(ends) - centre
    if reach <= 0:
        raise ValueError("the trim cannot move the offset of %.4f mV toward zero" % centre)
    return centre / reach


def trim_line(offsets):
    """Least-squares line through every code's offset: intercept at code 0 and slope a code."""
    count = len(offsets)
    if count < 3:
        raise ValueError("a line needs at least 3 codes, not %d" % count)
    mean_code = (count - 1) / 2
    mean_offset = sum(offsets) / count
    spread = sum((code - mean_code) ** 2 for code in range(count))
    slope = sum((code - mean_code) * (value - mean_offset) for code, value in enumerate(offsets)) / spread
    return mean_offset - slope * mean_code, slope


def codes_off_line(offsets):
    """Codes more than half a step from the line through all codes."""
    intercept, slope = trim_line(offsets)
    if slope == 0:
        raise ValueError("the trim does not move the offset")
    return [code for code, value in enumerate(offsets)
            if abs(value - (intercept + slope * code)) > abs(slope) / 2]


def read_times_ns(codes=CODES):
    """Code c is judged by strobe c, the first one at the end of the first high phase."""
    return [code * PERIOD_NS + HALF_NS + READ_NS for code in range(codes)]


def parse_wave(text):
    """Read the time and value columns that wrdata writes."""
    times, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise ValueError("wave line %d has %d field(s)" % (number, len(fields)))
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError:
            raise ValueError("wave line %d is not numeric: %r" % (number, line))
    if len(times) < 2:
        raise ValueError("the wave holds %d point(s)" % len(times))
    return times, values


def sample(times, values, at):
    """Interpolate the wave at one time; a time outside it raises."""
    if at < times[0] or at > times[-1]:
        raise ValueError("the wave ends at %.4g s, before %.4g s" % (times[-1], at))
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    weight = (at - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def decisions(times, values, read_ns, vdd):
    """Turn D at each read time into a decision; a level in between raises."""
    found = []
    for code, at in enumerate(read_ns):
        level = sample(times, values, at * 1e-9)
        if 0.7 * vdd < level <= 1.1 * vdd:
            found.append(True)
        elif -0.1 * vdd <= level < 0.3 * vdd:
            found.append(False)
        else:
            raise ValueError("code %d decision at %.4g V is neither high nor low" % (code, level))
    return found


def staircase(values, edge_ns, keep_flat=False):
    """One value a cycle, each applied after the strobe that judged the previous one."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] == values[index - 1] and not keep_flat:
            continue
        start = (index - 1) * PERIOD_NS + HALF_NS + SETTLE_NS
        points.append((start, values[index - 1]))
        points.append((start + edge_ns, values[index]))
    return points


def strobe_points(codes, vdd):
    """STROBE high for the second half of every cycle.

    The strobe is a PWL and not a PULSE, because ngspice can round a PULSE
    edge's breakpoint away (seen at 1937.5 ns) and then step over the latch's
    decision in one 0.28 ns step."""
    points = [(0.0, 0.0)]
    for code in range(codes):
        rise = code * PERIOD_NS + HALF_NS
        points += [(rise, 0.0), (rise + STROBE_EDGE_NS, vdd),
                   (rise + HALF_NS - STROBE_EDGE_NS, vdd), (rise + HALF_NS, 0.0)]
    return points


def input_points(levels_mv, vrefp):
    """PWL points of both inputs about VREFP, with the same length every step.

    A flat step after the last strobe gives the last cycle the same breakpoints
    as every other."""
    positive = [vrefp + level / 2000 for level in levels_mv]
    negative = [vrefp - level / 2000 for level in levels_mv]
    return (staircase(positive + positive[-1:], INPUT_EDGE_NS, keep_flat=True),
            staircase(negative + negative[-1:], INPUT_EDGE_NS, keep_flat=True))


def pwl(points):
    return "pwl(" + " ".join("%.4fn %.9g" % (time, value) for time, value in points) + ")"


def alter(source, points):
    values = " ".join("%.6e %.9g" % (time * 1e-9, value) for time, value in points)
    return "alter @%s[pwl] = [ %s ]" % (source, values)


def deck(paths, vdd, vrefp, steps=STEPS, codes=CODES):
    """Deck whose control loop runs one transient a step and calls back for the next levels."""
    positive, negative = input_points(levels(start_bounds(codes)), vrefp)
    lines = ["Eurza comparator trim search",
             ".include %s" % paths["header"],
             ".include %s" % paths["cells"],
             "vdd vdd 0 %g" % vdd,
             "vstrobe strobe_src 0 " + pwl(strobe_points(codes, vdd)),
             "rstrobe strobe_src strobe 50",
             "vinp inp_src 0 " + pwl(positive),
             "vinn inn_src 0 " + pwl(negative),
             "rinp inp_src inp 1k",
             "rinn inn_src inn 1k"]
    for bit in range(4):
        values = [vdd if (code >> bit) & 1 else 0.0 for code in range(codes)]
        lines.append("vtrim%d trim%d 0 %s" % (bit, bit, pwl(staircase(values, TRIM_EDGE_NS))))
    lines += ["xdut vdd 0 inp inn strobe trim0 trim1 trim2 trim3 d db valid comparator",
              "cload_d d 0 80f",
              "cload_db db 0 80f",
              "cload_valid valid 0 20f"]

    stop = read_times_ns(codes)[-1] + 5
    step = "shell %s %s --step %s" % (sys.executable, paths["script"], paths["folder"])
    # Default tolerances keep the answer: two searches at reltol 1e-5 and 0.5 ns steps
    # gave the same offsets, and reltol 1e-4 costs half as much CPU again.
    control = [".control",
               "set num_threads=1",
               "save v(d)",
               "let pass = 0",
               "while pass lt %d" % steps,
               "  tran 10n %gn 0 %gn" % (stop, MAX_STEP_NS),
               "  wrdata %s v(d)" % os.path.join(paths["folder"], WAVE),
               "  destroy all",
               "  " + step,
               "  source %s" % os.path.join(paths["folder"], PLAN),
               "  let pass = pass + 1",
               "end",
               ".endc",
               ".end"]
    return "\n".join(lines + control) + "\n"


def load_state(folder):
    with open(os.path.join(folder, STATE)) as handle:
        return json.load(handle)


def save_state(folder, state):
    with open(os.path.join(folder, STATE), "w") as handle:
        json.dump(state, handle)


def write_plan(folder, commands):
    with open(os.path.join(folder, PLAN), "w") as handle:
        handle.write("*ng_script\n" + "\n".join(commands) + "\n")


def step(folder):
    """Callback between transients: read the decisions, halve the intervals, set the next levels."""
    state = load_state(folder)
    wave = os.path.join(folder, WAVE)
    try:
        with open(wave) as handle:
            times, values = parse_wave(handle.read())
        os.remove(wave)
        found = decisions(times, values, read_times_ns(len(state["bounds"])), state["vdd"])
        state["bounds"] = bisect_step([tuple(pair) for pair in state["bounds"]], found)
        state["step"] += 1
    except (OSError, ValueError) as error:
        state["error"] = str(error)
        save_state(folder, state)
        write_plan(folder, ["quit"])
        print("trim search step failed: %s" % error, file=sys.stderr, flush=True)
        return 1

    save_state(folder, state)
    positive, negative = input_points(levels(state["bounds"]), state["vrefp"])
    write_plan(folder, [alter("vinp", positive), alter("vinn", negative)])
    print("  step %d of %d: %s" % (state["step"], state["steps"],
                                   "".join("1" if above else "0" for above in found)),
          file=sys.stderr, flush=True)
    return 0


def main():
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefp = float(os.environ.get("SIGNOFF_VREFP", "1.35"))
    paths = {"header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
             "cells": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
             "script": os.path.abspath(__file__),
             "folder": folder}
    label = "%s sample %s" % (os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED", "?"))
    print("trim search at %s: %d codes, %d steps over +-%g mV about the nominal trim line"
          % (label, CODES, STEPS, HALF_WINDOW_MV), file=sys.stderr, flush=True)

    # Start the state and run every step in one ngspice session
    save_state(folder, {"bounds": start_bounds(), "step": 0, "steps": STEPS,
                        "vdd": vdd, "vrefp": vrefp, "error": None})
    path = os.path.join(folder, "trim_search.spice")
    with open(path, "w") as handle:
        handle.write(deck(paths, vdd, vrefp))
    with open(os.path.join(folder, "trim_search.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], stdout=log, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError("ngspice exited with %d, see trim_search.log" % result.returncode)

    # Check that every step ran
    state = load_state(folder)
    if state["error"]:
        raise RuntimeError(state["error"])
    if state["step"] != STEPS:
        raise RuntimeError("only %d of %d steps ran, see trim_search.log" % (state["step"], STEPS))

    offsets = final_offsets([tuple(pair) for pair in state["bounds"]])
    best = best_code(offsets)
    _, slope = trim_line(offsets)
    print("offset per code (mV): " + " ".join("%.3f" % value for value in offsets))
    print("best code %d, step %.3f mV, codes off the line: %s"
          % (best, -slope, " ".join(str(code) for code in codes_off_line(offsets)) or "none"))
    print("offset_trimmed_mv = %.4f" % abs(offsets[best]))
    print("offset_over_range = %.4f" % offset_over_range(offsets))


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--step":
            sys.exit(step(sys.argv[2]))
        main()
    except (ValueError, RuntimeError, KeyError, OSError) as error:
        print("trim search failed: %s" % error, file=sys.stderr)
        sys.exit(1)
