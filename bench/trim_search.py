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

# Codes near the best one, bisected about the line through the codes already found
# Over 150 samples a near code lay at most 0.16 mV from that line, and the
# tester's offset at most 0.24 mV from the corner's. A code outside its window
# is bisected again over the whole window.
NEAR_HALF_MV = 1.0
TESTER_HALF_MV = 1.5
NEAR_STEPS = 5
RANGE_CODES = (0, MIDDLE_CODE, CODES - 1)

# A tester trims once, at room temperature and nominal supply
TESTER_TEMP = 27.0
TESTER_VDD = 1.8

PERIOD_NS = 125.0
HALF_NS = 62.5
SETTLE_NS = 17.5
READ_NS = 40.0
INPUT_EDGE_NS = 2.0
TRIM_EDGE_NS = 2.0
STROBE_EDGE_NS = 0.2
MAX_STEP_NS = 20.0
MAX_ROUNDS = 60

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


def settled(bounds, start):
    """Centre of each interval, or None where the offset never left its starting window."""
    if len(start) != len(bounds):
        raise ValueError("%d intervals but %d windows" % (len(bounds), len(start)))
    return [None if low <= first or high >= last else (low + high) / 2
            for (low, high), (first, last) in zip(bounds, start)]


def final_offsets(bounds, start=None):
    """Centre of each interval, refusing an offset that never left its starting window."""
    start = start or start_bounds(len(bounds))
    found = settled(bounds, start)
    for code, value in enumerate(found):
        if value is None:
            raise ValueError("offset of code %d lies outside %g to %g mV" % ((code,) + tuple(start[code])))
    return found


def best_code(known):
    """Code of smallest offset magnitude among the codes found; a tie goes to the lower code."""
    if not known:
        raise ValueError("no code has an offset yet")
    return min(sorted(known), key=lambda code: abs(known[code]))


def line_offset(known, code):
    """Offset of a code on the straight lines through the nearest codes found on either side."""
    codes = sorted(known)
    if len(codes) < 2:
        raise ValueError("a line needs two codes, not %d" % len(codes))
    below = [each for each in codes if each <= code]
    above = [each for each in codes if each >= code]
    if below and above:
        low, high = below[-1], above[0]
    elif below:
        low, high = codes[-2], codes[-1]
    else:
        low, high = codes[0], codes[1]
    if low == high:
        return known[low]
    slope = (known[high] - known[low]) / (high - low)
    return known[low] + slope * (code - low)


def codes_to_find(known, guess, codes=CODES):
    """Codes still to bisect before the best code found has both its neighbours found.

    The offset falls steadily with the code, so a code whose neighbours both
    lie further from zero is the best of the whole staircase."""
    wanted = [guess - 1, guess, guess + 1]
    if all(code in known for code in wanted if 0 <= code < codes):
        best = best_code(known)
        wanted = [best - 1, best + 1]
    return [code for code in wanted if 0 <= code < codes and code not in known]


def offset_over_range(known, middle=MIDDLE_CODE, last=CODES - 1):
    """Mid-code offset over the trim's reach toward cancelling it, signed."""
    centre = known[middle]
    ends = (known[0], known[last])
    if centre >= 0:
        reach = centre - min(ends)
    else:
        reach = max(ends) - centre
    if reach <= 0:
        raise ValueError("the trim cannot move the offset of %.4f mV toward zero" % centre)
    return centre / reach


def codes_out_of_order(known):
    """Codes found whose offset is not below that of the next lower code found."""
    codes = sorted(known)
    return [high for low, high in zip(codes, codes[1:]) if known[high] >= known[low]]


# Search plan

def new_state(corner, tester, vrefp):
    """Search state; corner and tester are the temperature and supply of each search."""
    return {"conditions": {"corner": corner, "tester": tester}, "vrefp": vrefp,
            "found": {"corner": {}, "tester": {}}, "retry": [], "stage": None,
            "rounds": 0, "done": False, "error": None}


def found(state, where):
    return {int(code): value for code, value in state["found"][where].items()}


def same_conditions(state):
    corner, tester = state["conditions"]["corner"], state["conditions"]["tester"]
    return corner["temp"] == tester["temp"] and corner["vdd"] == tester["vdd"]


def window(centre, half):
    return (centre - half, centre + half)


def stage(where, codes, windows, steps, wide=False):
    return {"where": where, "codes": list(codes), "start": [list(pair) for pair in windows],
            "bounds": [list(pair) for pair in windows], "steps": steps, "step": 0, "wide": wide}


def plan_stage(state):
    """Next set of codes to bisect, or None once every figure has its codes.

    The corner's own search needs codes 0, 8 and 15 and the best code with both
    its neighbours. The tester's search starts at the corner's best code, and
    its pick is then read from the corner's staircase."""
    if state["retry"]:
        where = state["retry"][0][0]
        codes = [code for place, code in state["retry"] if place == where]
        wide = start_bounds()
        return stage(where, codes, [wide[code] for code in codes], STEPS, wide=True)

    corner = found(state, "corner")
    if not corner:
        wide = start_bounds()
        return stage("corner", RANGE_CODES, [wide[code] for code in RANGE_CODES], STEPS, wide=True)

    guess = min(range(CODES), key=lambda code: abs(line_offset(corner, code)))
    missing = codes_to_find(corner, guess)
    if missing:
        return stage("corner", missing, [window(line_offset(corner, code), NEAR_HALF_MV) for code in missing],
                     NEAR_STEPS)

    tester = corner if same_conditions(state) else found(state, "tester")
    missing = codes_to_find(tester, best_code(corner))
    if missing:
        return stage("tester", missing, [window(line_offset(corner, code), TESTER_HALF_MV) for code in missing],
                     NEAR_STEPS)

    held = best_code(tester)
    if held not in corner:
        return stage("corner", [held], [window(line_offset(corner, held), NEAR_HALF_MV)], NEAR_STEPS)
    return None


def next_round(state):
    """Conditions, codes and input levels of the next transient, or None when the search is done."""
    if state["stage"] is None:
        state["stage"] = plan_stage(state)
    if state["stage"] is None:
        state["done"] = True
        return None
    current = state["stage"]
    return (state["conditions"][current["where"]], current["codes"],
            levels([tuple(pair) for pair in current["bounds"]]))


def take_decisions(state, decisions):
    """Halve the current stage's intervals and file its offsets once its steps are done."""
    current = state["stage"]
    bounds = bisect_step([tuple(pair) for pair in current["bounds"]], decisions)
    current["bounds"] = [list(pair) for pair in bounds]
    current["step"] += 1
    state["rounds"] += 1
    if current["step"] < current["steps"]:
        return

    # A code that never left its window is searched again over the whole window
    where = current["where"]
    values = settled(bounds, [tuple(pair) for pair in current["start"]])
    state["retry"] = [pair for pair in state["retry"] if pair[0] != where or pair[1] not in current["codes"]]
    for code, value in zip(current["codes"], values):
        if value is not None:
            state["found"][where][str(code)] = value
        elif current["wide"]:
            raise ValueError("%s offset of code %d lies outside %g to %g mV"
                             % ((where, code) + tuple(current["start"][current["codes"].index(code)])))
        else:
            state["retry"].append([where, code])
    state["stage"] = None


def search(state, decide):
    """Run the whole plan on decide(conditions, codes, levels), which returns one decision a code."""
    while True:
        round_ = next_round(state)
        if round_ is None:
            return state
        if state["rounds"] >= MAX_ROUNDS:
            raise ValueError("the search took more than %d transients" % MAX_ROUNDS)
        take_decisions(state, decide(*round_))


def figures(state):
    """Best code and its offset at the corner, sigma ratio, and the tester's code read at the corner."""
    corner = found(state, "corner")
    tester = corner if same_conditions(state) else found(state, "tester")
    best = best_code(corner)
    held = best_code(tester)
    if held not in corner:
        raise ValueError("the tester's code %d has no offset at the corner" % held)
    return {"best": best, "held": held, "offset_trimmed_mv": abs(corner[best]),
            "offset_over_range": offset_over_range(corner), "offset_held_mv": abs(corner[held])}


# Transient stimulus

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


def trim_points(codes, bit, vdd):
    return staircase([vdd if (code >> bit) & 1 else 0.0 for code in codes], TRIM_EDGE_NS)


def pwl(points):
    return "pwl(" + " ".join("%.4fn %.9g" % (time, value) for time, value in points) + ")"


def alter(source, points):
    values = " ".join("%.6e %.9g" % (time * 1e-9, value) for time, value in points)
    return "alter @%s[pwl] = [ %s ]" % (source, values)


def round_commands(conditions, codes, levels_mv, vrefp):
    """ngspice commands that set one transient's temperature, supply, codes and levels, then run it."""
    vdd = conditions["vdd"]
    positive, negative = input_points(levels_mv, vrefp)
    commands = ["set temp=%g" % conditions["temp"],
                "alter vdd dc=%g" % vdd,
                alter("vstrobe", strobe_points(len(codes), vdd)),
                alter("vinp", positive),
                alter("vinn", negative)]
    commands += [alter("vtrim%d" % bit, trim_points(codes, bit, vdd)) for bit in range(4)]
    stop = read_times_ns(len(codes))[-1] + 5
    commands.append("tran 10n %gn 0 %gn" % (stop, MAX_STEP_NS))
    return commands


def deck(paths, vdd, vrefp):
    """Deck whose control loop runs the plan that the callback writes after each transient."""
    positive, negative = input_points([0.0], vrefp)
    lines = ["Eurza comparator trim search",
             ".include %s" % paths["header"],
             ".include %s" % paths["cells"],
             "vdd vdd 0 %g" % vdd,
             "vstrobe strobe_src 0 " + pwl(strobe_points(1, vdd)),
             "rstrobe strobe_src strobe 50",
             "vinp inp_src 0 " + pwl(positive),
             "vinn inn_src 0 " + pwl(negative),
             "rinp inp_src inp 1k",
             "rinn inn_src inn 1k"]
    lines += ["vtrim%d trim%d 0 %s" % (bit, bit, pwl(trim_points([MIDDLE_CODE], bit, vdd))) for bit in range(4)]
    lines += ["xdut vdd 0 inp inn strobe trim0 trim1 trim2 trim3 d db valid comparator",
              "cload_d d 0 80f",
              "cload_db db 0 80f",
              "cload_valid valid 0 20f"]

    # Default tolerances keep the answer: two searches at reltol 1e-5 and 0.5 ns steps
    # gave the same offsets, and reltol 1e-4 costs half as much CPU again.
    # The callback runs without site packages, which halves Python's start-up in every round.
    step = "shell %s -S %s --step %s" % (sys.executable, paths["script"], paths["folder"])
    control = [".control",
               "set num_threads=1",
               "save v(d)",
               "let pass = 0",
               "while pass lt %d" % MAX_ROUNDS,
               "  source %s" % os.path.join(paths["folder"], PLAN),
               "  wrdata %s v(d)" % os.path.join(paths["folder"], WAVE),
               "  destroy all",
               "  " + step,
               "  let pass = pass + 1",
               "end",
               ".endc",
               ".end"]
    return "\n".join(lines + control) + "\n"


# Callback between transients

def load_state(folder):
    with open(os.path.join(folder, STATE)) as handle:
        return json.load(handle)


def save_state(folder, state):
    with open(os.path.join(folder, STATE), "w") as handle:
        json.dump(state, handle)


def write_plan(folder, commands):
    with open(os.path.join(folder, PLAN), "w") as handle:
        handle.write("*ng_script\n" + "\n".join(commands) + "\n")


def plan_next(folder, state):
    """Write the next transient's commands, or quit once the search is done."""
    round_ = next_round(state)
    if round_ is None:
        write_plan(folder, ["quit"])
    elif state["rounds"] >= MAX_ROUNDS:
        raise ValueError("the search took more than %d transients" % MAX_ROUNDS)
    else:
        write_plan(folder, round_commands(*round_, vrefp=state["vrefp"]))
    save_state(folder, state)
    return round_


def step(folder):
    """Read the last transient's decisions, advance the search and write the next plan."""
    state = load_state(folder)
    wave = os.path.join(folder, WAVE)
    try:
        current = state["stage"]
        if current is None:
            raise ValueError("a transient ran with no stage planned")
        with open(wave) as handle:
            times, values = parse_wave(handle.read())
        os.remove(wave)
        vdd = state["conditions"][current["where"]]["vdd"]
        found_now = decisions(times, values, read_times_ns(len(current["codes"])), vdd)
        print("  %s, codes %s, step %d of %d: %s"
              % (current["where"], " ".join(str(code) for code in current["codes"]), current["step"] + 1,
                 current["steps"], "".join("1" if above else "0" for above in found_now)),
              file=sys.stderr, flush=True)
        take_decisions(state, found_now)
        plan_next(folder, state)
    except (OSError, ValueError) as error:
        state["error"] = str(error)
        save_state(folder, state)
        write_plan(folder, ["quit"])
        print("trim search step failed: %s" % error, file=sys.stderr, flush=True)
        return 1
    return 0


def staircase_line(known):
    """Every code's offset, nan where the code was not bisected."""
    return " ".join("%.3f" % known[code] if code in known else "nan" for code in range(CODES))


def main():
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    corner = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"])}
    tester = {"temp": TESTER_TEMP, "vdd": TESTER_VDD}
    vrefp = float(os.environ.get("SIGNOFF_VREFP", "1.35"))
    paths = {"header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
             "cells": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
             "script": os.path.abspath(__file__),
             "folder": folder}
    label = "%s sample %s" % (os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED", "?"))
    print("trim search at %s: codes %s, then the best code and its neighbours, at the corner and at %g C, %g V"
          % (label, " ".join(str(code) for code in RANGE_CODES), TESTER_TEMP, TESTER_VDD),
          file=sys.stderr, flush=True)

    # Plan the first transient and run the whole search in one ngspice session
    state = new_state(corner, tester, vrefp)
    plan_next(folder, state)
    path = os.path.join(folder, "trim_search.spice")
    with open(path, "w") as handle:
        handle.write(deck(paths, corner["vdd"], vrefp))
    with open(os.path.join(folder, "trim_search.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], stdout=log, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError("ngspice exited with %d, see trim_search.log" % result.returncode)

    # Check that the search ran to its end
    state = load_state(folder)
    if state["error"]:
        raise RuntimeError(state["error"])
    if not state["done"]:
        raise RuntimeError("the search stopped after %d transients, see trim_search.log" % state["rounds"])

    result = figures(state)
    corner_found = found(state, "corner")
    resolution = HALF_WINDOW_MV / 2 ** STEPS
    print("offset per code (mV): " + staircase_line(corner_found))
    if not same_conditions(state):
        print("offset per code at %g C, %g V (mV): %s" % (TESTER_TEMP, TESTER_VDD, staircase_line(found(state, "tester"))))
    print("best code %d, tester's code %d, step %.3f mV, %d transients"
          % (result["best"], result["held"], (corner_found[0] - corner_found[CODES - 1]) / (CODES - 1),
             state["rounds"]))
    disorder = codes_out_of_order(corner_found) + codes_out_of_order(found(state, "tester"))
    print("codes whose offset does not fall with the code: %s" % (" ".join(str(code) for code in disorder) or "none"))
    print("offsets within +-%.3f mV of the bisection's centre" % resolution)
    print("offset_trimmed_mv = %.4f" % result["offset_trimmed_mv"])
    print("offset_over_range = %.4f" % result["offset_over_range"])
    print("offset_held_mv = %.4f" % result["offset_held_mv"])


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--step":
            sys.exit(step(sys.argv[2]))
        main()
    except (ValueError, RuntimeError, KeyError, OSError) as error:
        print("trim search failed: %s" % error, file=sys.stderr)
        sys.exit(1)
