"""Model parameters and agreement."""

import argparse
import itertools
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_search  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "netlist", "eurza.spice")
RUNNER = os.path.join(ROOT, "model", "run.py")

SIDES = ("p", "n")
SEGMENT_UNITS = (3, 6, 12, 24, 48, 3, 3, 3)
CODES = 16384
BOLTZMANN = 1.380649e-23
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Blocks of the loop network kept in the characterisation decks
LOOP_CELLS = ("transmission_gate", "segment_selector", "capacitor_network", "comparator", "input_short")
TOP_NODES = ("n1p", "n1n", "n2p", "n2n", "n3p", "n3n", "r2p", "r2n", "r3p", "r3n")
COMPLEMENTS = {"rst": "rstb", "smp": "smpb", "jn": "jnb", "p1": "p1b", "p2": "p2b",
               "enhi": "enhib", "enlo": "enlob"}
CONTROLS = (tuple(COMPLEMENTS) + tuple(COMPLEMENTS.values()) + ("strobe", "short")
            + tuple("tq%d" % bit for bit in range(4))
            + tuple("hi%d" % segment for segment in range(8))
            + tuple("lo%d" % segment for segment in range(8)))
TRIM_MIDDLE = ("tq3",)
ALL_HIGH = tuple("hi%d" % segment for segment in range(8))

# Coupling below a femtofarad is read as none
NO_COUPLING_F = 1e-15

AC_HZ = 1e6
NOISE_KEEPER_OHM = 1e9
GAIN_HZ = 1e4

OFFSET_CODES = (7, 8, 9)
OFFSET_STEPS = 8
OFFSET_STATE = "offset_state.json"
OFFSET_WAVE = "offset_wave.txt"
OFFSET_PLAN = "offset_plan.cir"

CONVERT_STOP_US = 18.6


class BenchError(Exception):
    pass


# Netlist handling

def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, name):
    body, inside = [], False
    for line in joined_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            ports = line.split()[2:]
            continue
        if inside and words[0] == ".ends":
            return ports, body
        if inside:
            body.append(line)
    raise BenchError("no subcircuit %s in the netlist" % name)


def instance_cell(words):
    """Cell name of an X line: the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1]


def loop_network(text, segment_rails=False, cap_ground="vss"):
    """Loop blocks of the converter and their wire loads, at top level."""
    _, body = subckt_body(text, "eurza")
    kept, loads = [], []
    for line in body:
        words = line.lower().split()
        if words[0].startswith("x") and instance_cell(words) in LOOP_CELLS:
            kept.append(words)
        elif words[0].startswith("c"):
            loads.append(words)
    if not any(instance_cell(words) == "capacitor_network" for words in kept):
        raise BenchError("the converter netlist has no capacitor_network")
    if not any(instance_cell(words) == "comparator" for words in kept):
        raise BenchError("the converter netlist has no comparator")

    # Give each selector its own reference rails and the array its own ground
    lines = []
    for words in kept:
        words = list(words)
        cell = instance_cell(words)
        if cell == "segment_selector" and segment_rails:
            segment = int(re.fullmatch(r"xsel(\d+)", words[0]).group(1))
            words[3], words[4] = "vrefp%d" % segment, "vrefn%d" % segment
        if cell == "capacitor_network":
            ground = words.index(cell) - 1
            words[ground] = cap_ground
        lines.append(" ".join(words))

    # Keep the wire loads of nets that the kept blocks touch
    used = set(word for words in kept for word in words[1:])
    for words in loads:
        if words[1] in used:
            lines.append(" ".join(words))
    return lines, used


def control_sources(used, high, vdd):
    """One DC source on every switch control that the network uses."""
    lines = []
    for net in CONTROLS:
        if net in used:
            lines.append("v_%s %s 0 dc %g" % (net, net, control_level(net, high, vdd)))
    return lines


def control_level(net, high, vdd):
    for name, complement in COMPLEMENTS.items():
        if net == complement:
            return 0.0 if name in high else vdd
    return vdd if net in high else 0.0


def alter_controls(used, high, vdd):
    return ["alter v_%s dc = %g" % (net, control_level(net, high, vdd)) for net in CONTROLS if net in used]


# Log reading

def read_values(text, names):
    """Last 'name = number' of each name; a missing or garbled value raises."""
    found = {}
    for name in names:
        hits = re.findall(r"(?m)^\s*%s\s*=\s*(\S+)" % re.escape(name), text)
        if not hits:
            raise BenchError("%s is missing from the simulator output" % name)
        if not re.fullmatch(NUMBER, hits[-1]):
            raise BenchError("%s = %s is not a number" % (name, hits[-1]))
        value = float(hits[-1])
        if not math.isfinite(value):
            raise BenchError("%s is not finite" % name)
        found[name] = value
    return found


def check_log(text, what):
    for pattern in (r"(?im)^\s*error", r"(?im)meas.*failed", r"(?im)^.*singular matrix",
                    r"(?im)simulation\(s\) aborted", r"(?im)no such vector"):
        hit = re.search(pattern, text)
        if hit:
            raise BenchError("%s: %s" % (what, hit.group(0).strip()))


# Capacitance extraction

def ac_runs():
    """Excitations of the AC runs: run name, (source, sign) pairs, probed sources."""
    runs = []
    for segment in range(len(SEGMENT_UNITS)):
        runs.append(("seg%d" % segment, (("vrefp%d_src" % segment, 1), ("vrefn%d_src" % segment, 1)),
                     ("vh_n1p", "vh_n1n")))
    runs.append(("node1", (("vh_n1p", 1), ("vh_n1n", -1)), ("vh_n1p", "vh_n1n")))
    for side in SIDES:
        runs.append(("node2%s" % side, (("vh_n2%s" % side, 1),), ("vh_n2%s" % side, "vh_n3%s" % side, "v_cap")))
    runs.append(("cr", (("vh_r2p", 1), ("vh_r2n", -1), ("vh_r3p", 1), ("vh_r3n", -1)),
                 ("vh_r2p", "vh_r2n", "vh_r3p", "vh_r3n")))
    return runs


def probe_name(run, source):
    return "c_%s_%s" % (run, source)


def deck_start(title, paths, vdd, vrefp, vrefn, vcm, input_v=0.0):
    """Title, the kit and cells, and the supplies, references and input of a loop deck."""
    return [title,
            ".include %s" % paths["header"],
            ".include %s" % paths["cells"],
            "vdd vdd 0 %g" % vdd,
            "v_vss vss 0 0",
            "v_vrefp vrefp 0 %g" % vrefp,
            "v_vrefn vrefn 0 %g" % vrefn,
            "v_vcm vcm 0 %g" % vcm,
            "v_vinp vinp 0 %g" % (vcm + input_v / 2),
            "v_vinn vinn 0 %g" % (vcm - input_v / 2)]


# Comparator state while P2 joins Cr3 to node 3
# P2 closes only once the latch has decided, so STROBE and VALID are high and
# stages 1 and 2 are equalized, which takes stage 1's Miller capacitance off
# node 3. An operating point with STROBE high can land on the latch's
# metastable point, so node 3 is measured in a transient instead: a push on
# node 3 makes the latch decide, and once the push is gone small steps on the
# holding sources give the capacitance from the charge they deliver. The AC
# runs keep STROBE low, since the comparator loads node 3 alone.
CAPACITANCE_CONTROLS = ("enhi",) + ALL_HIGH + TRIM_MIDDLE
NODE3_RUNS = (("node3p", (("vh_n3p", 1),), ("vh_n3p", "vh_n2p", "v_cap")),
              ("node3n", (("vh_n3n", 1),), ("vh_n3n", "vh_n2n", "v_cap")),
              ("node3", (("vh_n3p", 1), ("vh_n3n", -1)), ("vh_n3p", "vh_n3n")))
LATCH_OUTPUTS = ("valid", "d", "db")

# Transient timing in ns
# Node 3 of side n is held 20 mV above side p until STROBE, which sets the
# decision to D high against any offset that the trim can reach. Each run
# then moves its sources to half a step below rest and steps them to half a
# step above, which centres the reading on rest. The two sides exchange
# charge through stage 1 with a time constant near 70 ns, so the
# differential run settles for 150 ns, where it agrees with the 1 MHz
# admittance within about 0.3 fF.
PUSH_V = 0.02
PUSH_NS = 0.5
STROBE_NS = 30
FIRST_MOVE_NS = 50
STEP_V = 0.01
RAMP_NS = 2
SETTLE_NS = {"node3p": 12, "node3n": 12, "node3": 150}
MAX_STEP_NS = 1


def step_times():
    """Each node-3 run's move to its start, its step, and the times its charges are read."""
    times, move = [], FIRST_MOVE_NS
    gap = MAX_STEP_NS + 0.5
    for run, _, _ in NODE3_RUNS:
        step = move + SETTLE_NS[run]
        times.append({"move": move, "step": step, "before": step - gap, "after": step + SETTLE_NS[run]})
        move = step + SETTLE_NS[run] + gap
    return times


def node3_moves(source):
    """Moves of one node-3 holding source: (start in ns, level above rest in V)."""
    moves = [(PUSH_NS, PUSH_V / 2 if source == "vh_n3n" else -PUSH_V / 2)]
    for (_, excited, _), times in zip(NODE3_RUNS, step_times()):
        sign = dict(excited).get(source, 0)
        moves += [(times["move"], -sign * STEP_V / 2), (times["step"], sign * STEP_V / 2)]
    return moves


def ramped_level(rest, moves):
    """B-source expression of a level that follows each move with a raised-cosine ramp."""
    terms, level = ["%.9g" % rest], 0.0
    for start, target in moves:
        if target != level:
            terms.append("%.9g*(0.5-0.5*cos(%.12f*min(max((time-%gn)/%gn,0),1)))"
                         % (target - level, math.pi, start, RAMP_NS))
        level = target
    return " + ".join(terms)


def capacitance_deck(paths, vdd, vrefp, vrefn, vcm, network, used):
    lines = deck_start("Eurza loop capacitances", paths, vdd, vrefp, vrefn, vcm) + ["v_cap vss_cap 0 0"]
    for segment in range(len(SEGMENT_UNITS)):
        lines.append("vrefp%d_src vrefp%d 0 dc %g ac 0" % (segment, segment, vrefp))
        lines.append("vrefn%d_src vrefn%d 0 dc %g ac 0" % (segment, segment, vrefn))

    # Move node 3 through B sources
    # A B source sets no breakpoint, so the integration stays trapezoidal
    # through each step, and the integral of a source current is then exactly
    # the charge that the source delivered.
    for node in TOP_NODES:
        source = "vh_" + node
        if node in ("n3p", "n3n"):
            lines.append("%s %s move_%s dc 0 ac 0" % (source, node, node))
            lines.append("b_move_%s move_%s 0 v = %s" % (node, node, ramped_level(vrefp, node3_moves(source))))
        else:
            lines.append("%s %s 0 dc %g ac 0" % (source, node, vrefp))
    lines += control_sources(used - {"strobe"}, CAPACITANCE_CONTROLS, vdd)
    if "strobe" in used:
        strobe = [(0.0, 0.0), (STROBE_NS, 0.0), (STROBE_NS + EDGE_NS, vdd)]
        lines.append("v_strobe strobe 0 " + trim_search.pwl(strobe))
    lines += network

    # Hold every node at rest and excite one group a run
    control = [".control", "set num_threads=1", "let omega = 2*pi*%g" % AC_HZ]
    for run, excited, probes in ac_runs():
        for source, sign in excited:
            control.append("alter @%s[acmag] = 1" % source)
            control.append("alter @%s[acphase] = %d" % (source, 0 if sign > 0 else 180))
        control.append("ac lin 1 %g %g" % (AC_HZ, AC_HZ))
        for source in probes:
            control.append("let %s = imag(i(%s))/omega" % (probe_name(run, source), source))
            control.append("print %s" % probe_name(run, source))
        for source, _ in excited:
            control.append("alter @%s[acmag] = 0" % source)
        control.append("destroy all")

    # Let the latch decide, then step node 3
    sources = sorted(set(source for _, _, probes in NODE3_RUNS for source in probes))
    latch = [node for node in LATCH_OUTPUTS if node in used]
    times = step_times()
    control.append("save " + " ".join(["i(%s)" % source for source in sources] + latch))
    control.append("tran 0.1n %gn 0 %gn" % (times[-1]["after"] + 1, MAX_STEP_NS))
    control += ["let q_%s = integ(i(%s))" % (source, source) for source in sources]
    for (run, _, probes), read in zip(NODE3_RUNS, times):
        for source in probes:
            name = probe_name(run, source)
            control.append("meas tran before_%s find q_%s at=%gn" % (name, source, read["before"]))
            control.append("meas tran after_%s find q_%s at=%gn" % (name, source, read["after"]))
            control.append("let %s = (after_%s - before_%s)/%g" % (name, name, name, STEP_V))
            control.append("print %s" % name)

    # Read the latch through the steps
    for node in latch:
        for edge, function in (("low", "min"), ("high", "max")):
            control.append("meas tran latch_%s_%s %s v(%s) from=%gn to=%gn"
                           % (node, edge, function, node, times[0]["before"], times[-1]["after"]))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def capacitance_names():
    return [probe_name(run, source) for run, _, probes in ac_runs() + list(NODE3_RUNS) for source in probes]


def check_latch(text, vdd):
    """VALID and D must stay high and DB low from the first reading of node 3's charge to the last."""
    levels = read_values(text, ["latch_%s_%s" % (node, edge) for node in LATCH_OUTPUTS for edge in ("low", "high")])
    held = (levels["latch_valid_low"] > 0.9 * vdd and levels["latch_d_low"] > 0.9 * vdd
            and levels["latch_db_high"] < 0.1 * vdd)
    if not held:
        raise BenchError("the comparator has not held its decision through node 3's steps: %s"
                         % ", ".join("%s from %.3f to %.3f V" % (node.upper(), levels["latch_%s_low" % node],
                                                               levels["latch_%s_high" % node])
                                     for node in LATCH_OUTPUTS))
    return levels


def capacitances(measured):
    """Model capacitances from the probe currents of the AC runs.

    A probe reads the charge a volt of excitation pushes through its source:
    a held node's source takes what a capacitor delivers to that node, and an
    excited node's own source gives the node's whole capacitance with a minus
    sign."""
    def own(run, source, sign):
        return -measured[probe_name(run, source)] / sign

    values = {}
    for side_index, side in enumerate(SIDES):
        sign = 1 if side_index == 0 else -1
        for segment in range(len(SEGMENT_UNITS)):
            values["c1_%d_%s" % (segment, side)] = measured[probe_name("seg%d" % segment, "vh_n1%s" % side)]
        c1 = sum(values["c1_%d_%s" % (segment, side)] for segment in range(len(SEGMENT_UNITS)))
        values["c1_par_%s" % side] = own("node1", "vh_n1%s" % side, sign) - c1

        node2 = "node2%s" % side
        values["c2_%s" % side] = measured[probe_name(node2, "v_cap")]
        values["c3f_%s" % side] = measured[probe_name(node2, "vh_n3%s" % side)]
        values["c2_par_%s" % side] = (own(node2, "vh_n2%s" % side, 1)
                                      - values["c2_%s" % side] - values["c3f_%s" % side])

        node3 = "node3%s" % side
        values["c3g_%s" % side] = measured[probe_name(node3, "v_cap")]
        values["c3_par_%s" % side] = (own("node3", "vh_n3%s" % side, sign)
                                      - values["c3f_%s" % side] - values["c3g_%s" % side])
        values["cr2_%s" % side] = own("cr", "vh_r2%s" % side, sign)
        values["cr3_%s" % side] = own("cr", "vh_r3%s" % side, sign)

        # Check that C3F reads the same from both nodes
        # A network drawn without feedforward reads a few aF of either sign here,
        # which is taken as none.
        reverse = measured[probe_name(node3, "vh_n2%s" % side)]
        if not math.isclose(reverse, values["c3f_%s" % side], rel_tol=0.01, abs_tol=NO_COUPLING_F):
            raise BenchError("C3F on side %s reads %.4g F from node 2 and %.4g F from node 3"
                             % (side, values["c3f_%s" % side], reverse))
        if abs(values["c3f_%s" % side]) < NO_COUPLING_F:
            progress("no feedforward capacitance between nodes 2 and 3 on side %s" % side)
            values["c3f_%s" % side] = 0.0
    check_capacitances(values)
    return values


def check_capacitances(values):
    """Refuse values that no drawn network gives: signs, segment ratios, side balance."""
    for name, value in values.items():
        if not (value > 0 or (name.startswith("c3f_") and value == 0)):
            raise BenchError("%s = %.4g F is not positive" % (name, value))
    for side in SIDES:
        unit = values["c1_4_%s" % side] / SEGMENT_UNITS[4]
        for segment, units in enumerate(SEGMENT_UNITS):
            ratio = values["c1_%d_%s" % (segment, side)] / (units * unit)
            if abs(ratio - 1) > 0.05:
                raise BenchError("segment %d of side %s holds %.3f of its %d units"
                                 % (segment, side, ratio, units))
    for name in ("c1_4", "c1_par", "c2", "c2_par", "c3f", "c3g", "c3_par", "cr2", "cr3"):
        low, high = sorted((values[name + "_p"], values[name + "_n"]))
        if high > 1.25 * low and high >= NO_COUPLING_F:
            raise BenchError("%s differs by %.0f %% between the sides" % (name, 100 * (high / low - 1)))


def c1_total(values, side):
    return sum(values["c1_%d_%s" % (segment, side)] for segment in range(len(SEGMENT_UNITS)))


def group_capacitances(values, side):
    """Capacitances to fixed potentials of the groups that the reset and JN's opening leave.

    The reset leaves nodes 1 and 3 joined with Cr3 (a), and node 2 with Cr2
    (b). JN's opening then parts node 1 from node 3 with Cr3. C3F is counted
    in full in each group, as if the other side of it held still.
    """
    def cap(*names):
        return sum(values["%s_%s" % (name, side)] for name in names)

    node1 = c1_total(values, side) + cap("c1_par")
    node3 = cap("c3g", "c3_par", "c3f", "cr3")
    return {"a": node1 + node3, "b": cap("c2", "c2_par", "c3f", "cr2"), "node1": node1, "node3": node3}


def loaded_ratios(values, side):
    node1 = c1_total(values, side) + values["c1_par_" + side]
    node2 = values["c2_" + side] + values["c2_par_" + side]
    node3 = values["c3f_" + side] + values["c3g_" + side] + values["c3_par_" + side]
    return values["cr2_" + side] / node1, values["cr2_" + side] / node2, values["cr3_" + side] / node3


def nominal(values):
    """Same values with every C1 unit of a side at that side's mean."""
    copy = dict(values)
    for side in SIDES:
        unit = c1_total(values, side) / sum(SEGMENT_UNITS)
        for segment, units in enumerate(SEGMENT_UNITS):
            copy["c1_%d_%s" % (segment, side)] = units * unit
    return copy


# Charge-sharing check

# Switch events of the transient in ns: the plates move when SMP opens, then
# Cr2 takes charge from node 1 and gives it to node 2. Node 3 stays within a
# few mV of balance, where its AC capacitance holds, because a large swing
# there switches the preamplifier's input pair fully. STROBE rises once P1 is
# open, so that P2 joins Cr3 to node 3 with the latch decided and stages 1
# and 2 equalized, as in the converter.
SHARING_EVENTS = (("rst", 0, 100), ("jn", 0, 100), ("p1", 0, 100), ("p2", 0, 100), ("smp", 0, 150),
                  ("p1", 250, 350), ("strobe", 360, None), ("p2", 400, 500))
SHARING_READS_NS = {"start": 140, "plates": 240, "shared": 340, "opened": 390, "dumped": 490}
SHARING_STOP_NS = 500
SHARING_GRID_NS = 0.1
EDGE_NS = 1

# Runs: differential input sampled on the plates, and the enable that moves them
# With HI the plates of side p go to VREFP and those of side n to VREFN, with
# LO the other way, so each run moves node 1 by the plate's distance from its
# reference. An input of 0.7 V gives 0.1 V a side and 0.8 V half of that. A
# full 0.45 V step would take node 1 above VDD at 1.7 V, where the PMOS
# switches leak.
SHARING_RUNS = (("full", 0.7, "enhi"), ("reverse", -0.7, "enlo"), ("half", 0.8, "enhi"))

# Pairs of runs whose difference is judged, and the largest error allowed as a share of that difference
SHARING_PAIRS = (("full", "reverse"), ("full", "half"))
SHARING_TOLERANCE = 0.005

# An error below this is not judged, because a step of a few uV, such as node 3's
# where no feedforward capacitance is drawn, has no meaningful share. It lies fifty
# times below the comparator's noise at node 3.
SHARING_FLOOR_V = 1e-6


def pulse_points(windows, vdd):
    """PWL points of a control high over each (on, off) window in ns."""
    points = [(0.0, vdd if windows[0][0] == 0 else 0.0)]
    for on, off in windows:
        if on > 0:
            points += [(on, 0.0), (on + EDGE_NS, vdd)]
        if off is not None:
            points += [(off, vdd), (off + EDGE_NS, 0.0)]
    return points


def sharing_sources(used, vdd, enable):
    windows = {}
    for net, on, off in SHARING_EVENTS + ((enable, 0, None),):
        windows.setdefault(net, []).append((on, off))
    lines = []
    for net in CONTROLS:
        if net not in used:
            continue
        base = next((name for name, complement in COMPLEMENTS.items() if complement == net), net)
        if base in windows:
            points = pulse_points(windows[base], vdd)
            if base != net:
                points = [(time, vdd - level) for time, level in points]
            lines.append("v_%s %s 0 %s" % (net, net, trim_search.pwl(points)))
        else:
            level = control_level(net, ALL_HIGH + TRIM_MIDDLE, vdd)
            lines.append("v_%s %s 0 dc %g" % (net, net, level))
    return lines


def sharing_nodes():
    nodes = list(TOP_NODES)
    nodes += ["b%d%s" % (segment, side) for segment in range(len(SEGMENT_UNITS)) for side in SIDES]
    return nodes


def sharing_deck(paths, vdd, vrefp, vrefn, vcm, network, used, run):
    _, input_v, enable = next(entry for entry in SHARING_RUNS if entry[0] == run)
    lines = deck_start("Eurza loop charge sharing, %s step" % run, paths, vdd, vrefp, vrefn, vcm, input_v)
    lines.append("v_keep keep 0 %g" % vrefp)
    for node in TOP_NODES:
        lines.append("r_keep_%s %s keep %g" % (node, node, NOISE_KEEPER_OHM))
    lines += sharing_sources(used, vdd, enable)
    lines += network
    # Trapezoidal integration rings on the plates after they move, and node 1
    # still swings by 40 uV, more than 1 % of Cr2's share, when P1 closes.
    # Gear integration does not ring.
    lines.append(".options method=gear")
    saved = sharing_nodes() + (["valid"] if "valid" in used else [])

    # Read the levels off an even time grid and print them in full, since meas keeps six digits
    control = [".control", "set num_threads=1", "set numdgt=12", "save " + " ".join(saved),
               "tran %gn %dn 0 2n" % (SHARING_GRID_NS, SHARING_STOP_NS), "linearize"]
    for read, time in SHARING_READS_NS.items():
        for node in sharing_nodes():
            control.append("let %s_%s = v(%s)[%d]" % (read, node, node, round(time / SHARING_GRID_NS)))
            control.append("print %s_%s" % (read, node))
    if "valid" in used:
        control.append("let opened_valid = v(valid)[%d]" % round(SHARING_READS_NS["opened"] / SHARING_GRID_NS))
        control.append("print opened_valid")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def sharing_names():
    return ["%s_%s" % (read, node) for read in SHARING_READS_NS for node in sharing_nodes()]


def solve_node2_node3(values, side, a2, a3, q2, q3):
    c3f = values["c3f_" + side]
    c22, c33 = a2 + c3f, a3 + c3f
    det = c22 * c33 - c3f * c3f
    return (q2 * c33 + q3 * c3f) / det, (q3 * c22 + q2 * c3f) / det


def transfer_capacitances(values, full, reverse):
    """Cr2 as node 1 sees it through the P1 switch, each side, from two opposite steps.

    While P1 is closed its channel holds charge that grows with the node
    voltage, and when it opens only part of that charge comes back to node 1.
    Node 1 therefore gives up more charge a volt than Cr2's AC capacitance
    takes. The capacitance that gives node 1's loss in the charge equations is
    solved from the difference of the two runs, which drops every part that
    does not move with the voltage, such as the injection that mismatch
    leaves on one side.
    """
    found = {}
    for side in SIDES:
        node1 = c1_total(values, side) + values["c1_par_" + side]
        lost = node1 * ((full["opened_n1" + side] - full["plates_n1" + side])
                        - (reverse["opened_n1" + side] - reverse["plates_n1" + side]))
        apart = ((full["plates_n1" + side] - full["plates_r2" + side])
                 - (reverse["plates_n1" + side] - reverse["plates_r2" + side]))
        if abs(apart) < 0.05:
            raise BenchError("node 1 of side %s moved only %.1f mV between the sharing runs" % (side, 1e3 * apart))
        series = -lost / apart
        if not 0 < series < node1:
            raise BenchError("node 1 of side %s gave up %.3g C between the sharing runs, which no Cr2 takes"
                             % (side, -lost))
        found["cr2_" + side] = series * node1 / (node1 - series)
    return found


def sharing_steps(values, levels, transfer=None):
    """Differential steps of each event, simulated and from the charge equations.

    Cr2's share is judged on node 1 after P1 has opened, with Cr2 as node 1
    sees it through the switch (transfer, by default its AC capacitance). The
    dumps are judged with the AC capacitances on the levels that Cr2 and Cr3
    hold once their switches have opened.
    """
    carried = transfer or values
    def level(read, node):
        return levels["%s_%s" % (read, node)]

    predicted, simulated = {}, {}
    for side in SIDES:
        def cap(*names):
            return sum(values["%s_%s" % (name, side)] for name in names)

        # Plates step into the floating node 1
        node1 = c1_total(values, side) + cap("c1_par")
        moved = sum(values["c1_%d_%s" % (segment, side)]
                    * (level("plates", "b%d%s" % (segment, side)) - level("start", "b%d%s" % (segment, side)))
                    for segment in range(len(SEGMENT_UNITS)))
        predicted[("plates", side)] = moved / node1
        simulated[("plates", side)] = level("plates", "n1" + side) - level("start", "n1" + side)

        # Cr2 shares with node 1
        v1, vr2 = level("plates", "n1" + side), level("plates", "r2" + side)
        cr2 = carried["cr2_" + side]
        predicted[("shared", side)] = (node1 * v1 + cr2 * vr2) / (node1 + cr2) - v1
        simulated[("shared", side)] = level("opened", "n1" + side) - v1

        # Cr2 dumps into node 2 and Cr3 into node 3
        ground2, ground3 = cap("c2", "c2_par"), cap("c3g", "c3_par")
        v2, v3 = (level("opened", "n%d%s" % (node, side)) for node in (2, 3))
        vr2, vr3 = (level("opened", "r%d%s" % (node, side)) for node in (2, 3))
        q2 = ground2 * v2 + cap("c3f") * (v2 - v3) + cap("cr2") * vr2
        q3 = ground3 * v3 + cap("c3f") * (v3 - v2) + cap("cr3") * vr3
        new2, new3 = solve_node2_node3(values, side, ground2 + cap("cr2"), ground3 + cap("cr3"), q2, q3)
        predicted[("dumped2", side)] = new2 - v2
        predicted[("dumped3", side)] = new3 - v3
        simulated[("dumped2", side)] = level("dumped", "n2" + side) - v2
        simulated[("dumped3", side)] = level("dumped", "n3" + side) - v3
    steps = {}
    for event in ("plates", "shared", "dumped2", "dumped3"):
        steps[event] = (simulated[(event, "p")] - simulated[(event, "n")],
                        predicted[(event, "p")] - predicted[(event, "n")])
    return steps


def step_changes(first, second):
    """Each event's step in the first run less its step in the second, simulated and predicted."""
    return {event: (first[event][0] - second[event][0], first[event][1] - second[event][1]) for event in first}


def step_error(simulated, predicted, scale):
    """Simulated step less predicted, as a share of scale, negative where the step falls short."""
    return (simulated - predicted) / scale * (1 if predicted > 0 else -1)


def sharing_errors(steps, tolerance=SHARING_TOLERANCE, scales=None):
    """Events whose simulated step differs from the charge equations by more than the tolerance.

    The error is a share of the step itself, or of the event's scale where one
    is given. A change between two runs is judged against the sum of its two
    steps' sizes, which bounds it when each step is held within the tolerance
    of its own size.
    """
    failed = []
    for event, (simulated, predicted) in steps.items():
        scale = abs(predicted) if scales is None else scales.get(event, 0.0)
        if not (math.isfinite(simulated) and math.isfinite(predicted)) or predicted == 0 or not scale > 0:
            raise BenchError("charge sharing, %s: no step to compare" % event)
        error = step_error(simulated, predicted, scale)
        if abs(error) > tolerance and abs(simulated - predicted) > SHARING_FLOOR_V:
            failed.append((event, error))
    return failed


# Noise

def group_charges(values, side):
    """Top-plate charge of node 1 against its plates, of node 3 with Cr3, and of node 2 with Cr2, as weights."""
    def cap(*names):
        return sum(values["%s_%s" % (name, side)] for name in names)

    node1 = {"n1": c1_total(values, side) + cap("c1_par")}
    for segment in range(len(SEGMENT_UNITS)):
        node1["b%d" % segment] = -values["c1_%d_%s" % (segment, side)]
    node3 = {"n3": cap("c3g", "c3_par", "c3f"), "n2": -cap("c3f"), "r3": cap("cr3")}
    node2 = {"n2": cap("c2", "c2_par", "c3f"), "n3": -cap("c3f"), "r2": cap("cr2")}
    return node1, node3, node2


def probe(weights, side, scale):
    """Expression of a weighted sum of one side's nodes, over scale."""
    terms = ["%.9g*v(%s%s)" % (weight / scale, node, side) for node, weight in weights.items() if weight != 0.0]
    return "(" + " + ".join(terms).replace("+ -", "- ") + ")"


def add_weights(*groups):
    total = {}
    for weights in groups:
        for node, weight in weights.items():
            total[node] = total.get(node, 0.0) + weight
    return total


def noise_probes(values):
    """Differential probes of the reset's two groups and of the step that JN's opening leaves."""
    found = {}
    for name in ("reset", "reset2", "chain"):
        sides = []
        for side in SIDES:
            node1, node3, node2 = group_charges(values, side)
            groups = group_capacitances(values, side)
            if name == "reset":
                sides.append(probe(add_weights(node1, node3), side, groups["a"]))
            elif name == "reset2":
                sides.append(probe(node2, side, groups["b"]))
            else:
                sides.append("(%s - %s)" % (probe(node1, side, groups["node1"]), probe(node3, side, groups["node3"])))
        found[name] = "%s - %s" % tuple(sides)
    return found


def group_kt_v(values, temperature_c, name):
    """Differential rms that kT/C gives each probe of noise_probes."""
    variance = 0.0
    for side in SIDES:
        groups = group_capacitances(values, side)
        if name == "reset":
            variance += kt(temperature_c) / groups["a"]
        elif name == "reset2":
            variance += kt(temperature_c) / groups["b"]
        else:
            variance += kt(temperature_c) * (1 / groups["node1"] + 1 / groups["node3"])
    return math.sqrt(variance)


# Each run: switches closed, output, band
# P1 is open outside the loop cycles, so the reset leaves nodes 1 and 3 with
# Cr3 and node 2 with Cr2, and JN's opening parts node 1 from node 3. The
# chain run holds the state just before JN opens, with the plates on the
# references. The comparator counts from 1 Hz, because its slow noise changes
# from frame to frame and no trim removes it.
RESET_CLOSED = ("rst", "smp", "jn", "p2")
NOISE_RUNS = (
    ("reset", RESET_CLOSED, "v(q_reset)", "1k", "1T"),
    ("reset2", RESET_CLOSED, "v(q_reset2)", "1k", "1T"),
    ("cr2", ("rst", "smp", "jn", "p1"), "v(q_cr2)", "1k", "1T"),
    ("cr3", ("rst", "smp", "jn", "p1"), "v(q_cr3)", "1k", "1T"),
    ("chain", ("jn", "p2", "enhi") + ALL_HIGH + TRIM_MIDDLE, "v(q_chain)", "1k", "1T"),
    ("comparator", ("enhi", "p1") + ALL_HIGH + TRIM_MIDDLE, "v(xcmp.o3p,xcmp.o3n)", "1", "10G"),
)
COMPARATOR_MARK = "comparator_noise_follows"
SPECTRUM_FILE = "comparator_spectrum.txt"


def noise_deck(paths, vdd, vrefp, vrefn, vcm, network, used, values):
    lines = deck_start("Eurza loop noise", paths, vdd, vrefp, vrefn, vcm)
    lines += ["v_keep keep 0 %g" % vrefp,
              "v_keep3p keep3p 0 dc %g ac 0" % vrefp,
              "v_keep3n keep3n 0 dc %g ac 0" % vrefp]

    # Hold the floating nodes at rest through noiseless keepers
    # With the joined network they make a pole near 10 Hz, far below every band.
    for node in TOP_NODES:
        keeper = {"n3p": "keep3p", "n3n": "keep3n"}.get(node, "keep")
        lines.append("r_keep_%s %s %s %g noisy=0" % (node, node, keeper, NOISE_KEEPER_OHM))

    # Add output probes outside the network
    for name, expression in noise_probes(values).items():
        lines.append("b_q_%s q_%s 0 v = %s" % (name, name, expression))
    lines.append("b_q_cr2 q_cr2 0 v = v(r2p) - v(n1p) - v(r2n) + v(n1n)")
    lines.append("b_q_cr3 q_cr3 0 v = v(r3p) - v(n2p) - v(r3n) + v(n2n)")
    lines += control_sources(used, NOISE_RUNS[0][1], vdd)
    lines += network

    # Leave KLU off, because it breaks .noise
    control = [".control", "set num_threads=1"]
    for name, high, output, start, stop in NOISE_RUNS:
        control += alter_controls(used, high, vdd)
        if name == "comparator":
            control.append("echo %s" % COMPARATOR_MARK)
        control.append("noise %s v_keep3p dec 20 %s %s 1" % (output, start, stop))
        if name == "comparator":
            control.append("print all")
        control.append("let noise_%s = onoise_total" % name)
        control.append("print noise_%s" % name)
        if name == "comparator":
            control += ["setplot previous", "wrdata %s onoise_spectrum" % SPECTRUM_FILE]
    control += ["alter @v_keep3p[acmag] = 1", "alter @v_keep3n[acmag] = 1", "alter @v_keep3n[acphase] = 180",
                "ac lin 1 %g %g" % (GAIN_HZ, GAIN_HZ),
                "let comparator_gain = mag(v(xcmp.o3p)-v(xcmp.o3n))/mag(v(n3p)-v(n3n))",
                "print comparator_gain", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def comparator_instances(cells_text):
    """Cell or device model of each instance inside the comparator."""
    _, body = subckt_body(cells_text, "comparator")
    return {words[0]: instance_cell(words) for words in (line.lower().split() for line in body)
            if words[0].startswith("x")}


def resistor_shares(block, instances):
    """Share of the comparator's output noise power from its resistors, by cell or device model."""
    total = read_values(block, ("onoise_total",))["onoise_total"]
    if not total > 0:
        raise BenchError("the comparator's output noise is %g" % total)
    shares, devices = {}, set()
    for name, value in re.findall(r"(?m)^\s*onoise_total_(\S+)\s*=\s*(%s)\s*$" % NUMBER, block):
        if name.endswith(("_thermal", "_1overf", "_shot")) or not name.startswith("r.xcmp."):
            continue
        instance = name.split(".")[2]
        group = instances.get(instance, instance)
        shares[group] = shares.get(group, 0.0) + float(value) ** 2 / total ** 2
        devices.add(name.rsplit(".", 1)[0])
    if not devices:
        raise BenchError("the noise summary lists no resistor of the comparator")
    return shares, len(devices)


def kt(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15)


# Comparator noise at the strobe instants
# The model draws a part held for the frame, three first-order parts with
# corners a decade apart, and a part at each decision. Their sizes are fitted
# to the autocorrelation of the spectrum sampled every strobe, with their
# powers summing to the whole spectrum's, so no band counts twice.
STROBE_PERIOD_S = 125e-9
FRAME_STROBES = 144
BAND_CORNERS_HZ = (1e4, 1e5, 1e6)
COMPARATOR_PARTS = ("noise_comparator_frame_v", "noise_comparator_10khz_v", "noise_comparator_100khz_v",
                    "noise_comparator_1mhz_v", "noise_comparator_v")
# Above this the spectrum adds to the first lag alone
WHITE_ABOVE_HZ = 50e6
SPECTRUM_POINTS_PER_CYCLE = 16


def parse_spectrum(text):
    """Frequency and density columns of wrdata; too few, unordered or garbled rows raise."""
    frequency, density = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError("comparator spectrum line %d is not two numbers: %r" % (number, line))
        frequency.append(float(fields[0]))
        density.append(float(fields[1]))
    if len(frequency) < 40:
        raise BenchError("the comparator spectrum has %d points" % len(frequency))
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or not all(value > 0 for value in density):
        raise BenchError("the comparator spectrum is not rising in frequency with positive densities")
    return frequency, density


def band_power(frequency, power, low, high):
    """Integral of a power density between low and high, a power law between points."""
    total = 0.0
    for index in range(len(frequency) - 1):
        f0, f1 = frequency[index], frequency[index + 1]
        a, b = max(f0, low), min(f1, high)
        if b <= a:
            continue
        slope = math.log(power[index + 1] / power[index]) / math.log(f1 / f0)
        start = power[index] * (a / f0) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * a * math.log(b / a)
        else:
            total += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def strobe_autocorrelation(frequency, power, lags=FRAME_STROBES, period=STROBE_PERIOD_S):
    """Autocorrelation of the density sampled every strobe, lag 0 to lags - 1.

    Below WHITE_ABOVE_HZ each log interval is cut finely enough to follow the
    cosine of the longest lag; above it the power goes to lag 0 alone.
    """
    log_frequency, log_power = numpy.log(frequency), numpy.log(power)
    centres, weights = [], []
    for index in range(len(frequency) - 1):
        low, high = frequency[index], min(frequency[index + 1], WHITE_ABOVE_HZ)
        if low >= WHITE_ABOVE_HZ:
            break
        count = max(8, int(math.ceil((high - low) * lags * period * SPECTRUM_POINTS_PER_CYCLE)))
        edges = numpy.exp(numpy.linspace(math.log(low), math.log(high), count + 1))
        middle = numpy.sqrt(edges[:-1] * edges[1:])
        centres.append(middle)
        weights.append(numpy.diff(edges) * numpy.exp(numpy.interp(numpy.log(middle), log_frequency, log_power)))
    centres, weights = numpy.concatenate(centres), numpy.concatenate(weights)
    result = [float(numpy.sum(weights * numpy.cos(2 * math.pi * centres * lag * period))) for lag in range(lags)]
    result[0] += band_power(frequency, power, WHITE_ABOVE_HZ, frequency[-1])
    return result


def split_comparator(autocorrelation, period=STROBE_PERIOD_S):
    """Powers of the model's comparator parts that best give this autocorrelation.

    Non-negative least squares by trying every subset of the five parts, with
    lag 0 weighted so that the powers sum to the whole.
    """
    lags = numpy.arange(len(autocorrelation))
    columns = [numpy.ones(len(lags))]
    columns += [numpy.exp(-2 * math.pi * corner * period) ** lags for corner in BAND_CORNERS_HZ]
    columns.append((lags == 0).astype(float))
    matrix = numpy.array(columns).T
    target = numpy.array(autocorrelation)
    weight = numpy.ones(len(lags))
    weight[0] = 1e3
    best = None
    for size in range(1, len(columns) + 1):
        for subset in itertools.combinations(range(len(columns)), size):
            solution = numpy.linalg.lstsq(matrix[:, subset] * weight[:, None], target * weight, rcond=None)[0]
            if (solution < 0).any():
                continue
            powers = numpy.zeros(len(columns))
            powers[list(subset)] = solution
            error = float(numpy.max(numpy.abs(matrix @ powers - target)))
            if best is None or error < best[1]:
                best = (powers, error)
    if best is None:
        raise BenchError("no non-negative split fits the comparator's autocorrelation")
    return [float(value) for value in best[0]], best[1]


def comparator_split(spectrum_text, output_total, gain):
    """The model's comparator parts at node 3, in V rms, and a summary of the split."""
    frequency, density = parse_spectrum(spectrum_text)
    power = [(value / gain) ** 2 for value in density]
    whole = band_power(frequency, power, frequency[0], frequency[-1])
    if abs(math.sqrt(whole) * gain / output_total - 1) > 0.02:
        raise BenchError("the comparator spectrum integrates to %.4g V, .noise gives %.4g V"
                         % (math.sqrt(whole) * gain, output_total))
    autocorrelation = strobe_autocorrelation(frequency, power)
    powers, error = split_comparator(autocorrelation)
    if abs(sum(powers) / autocorrelation[0] - 1) > 1e-3:
        raise BenchError("the comparator parts hold %.4f of the spectrum's power" % (sum(powers) / autocorrelation[0]))
    parts = {name: math.sqrt(value) for name, value in zip(COMPARATOR_PARTS, powers)}
    summary = {"whole": math.sqrt(autocorrelation[0]), "from_10khz": math.sqrt(band_power(frequency, power, 1e4,
                                                                                             frequency[-1])),
               "fit_error": error, "lag1": autocorrelation[1] / autocorrelation[0]}
    return parts, summary


def noise_values(text, spectrum_text, values, temperature_c, instances):
    names = tuple("noise_" + run[0] for run in NOISE_RUNS) + ("comparator_gain",)
    found = read_values(text, names)
    if not found["comparator_gain"] > 10:
        raise BenchError("the preamplifier gain at node 3 is %.3g" % found["comparator_gain"])
    if COMPARATOR_MARK not in text:
        raise BenchError("the noise log has no comparator run")
    shares, devices = resistor_shares(text.split(COMPARATOR_MARK)[-1], instances)
    print("poly resistors: %d in the comparator, %s of its output noise power"
          % (devices, ", ".join("%.3g %% from %s" % (100 * share, group) for group, share in sorted(shares.items()))),
          file=sys.stderr, flush=True)
    silent = [group for group, share in shares.items() if not share > 0]
    if silent:
        raise BenchError("%s make no noise in .noise, a simulator fault" % ", ".join(sorted(silent)))

    # Compare each switch figure with kT/C of the capacitance it leaves charged
    energy = kt(temperature_c)
    for name, capacitance in (("cr2", values["cr2_p"]), ("cr3", values["cr3_p"])):
        print("noise %s %.2f uV rms differential, %.3f of sqrt(2kT/C)"
              % (name, found["noise_" + name] * 1e6, found["noise_" + name] / math.sqrt(2 * energy / capacitance)),
              file=sys.stderr, flush=True)
    for name in ("reset", "reset2", "chain"):
        print("noise %s %.2f uV rms differential, %.3f of kT/C of its groups"
              % (name, found["noise_" + name] * 1e6, found["noise_" + name] / group_kt_v(values, temperature_c, name)),
              file=sys.stderr, flush=True)

    # Split the comparator's noise for the model
    parts, summary = comparator_split(spectrum_text, found["noise_comparator"], found["comparator_gain"])
    print("comparator noise at node 3 from 1 Hz: %.2f uV rms (%.2f uV from 10 kHz), preamplifier gain %.1f, "
          "decisions correlated %.3f from one strobe to the next"
          % (summary["whole"] * 1e6, summary["from_10khz"] * 1e6, found["comparator_gain"], summary["lag1"]))
    print("comparator split: held for the frame %.2f uV, carried between strobes with corners at 10 kHz %.2f uV, "
          "100 kHz %.2f uV and 1 MHz %.2f uV, drawn at each decision %.2f uV; these match the autocorrelation of "
          "the strobe samples over %d strobes within %.1f uV^2"
          % (tuple(parts[name] * 1e6 for name in COMPARATOR_PARTS) + (FRAME_STROBES, summary["fit_error"] * 1e12)))
    result = {"noise_%s_v" % name: found["noise_" + name] for name in ("reset", "reset2", "cr2", "cr3", "chain")}
    result.update(parts)
    return result


# Comparator offset

def offset_start_bounds():
    windows = trim_search.start_bounds()
    return [windows[code] for code in OFFSET_CODES]


def offset_deck(paths, vdd, vrefp):
    count = len(OFFSET_CODES)
    positive, negative = trim_search.input_points(trim_search.levels(offset_start_bounds()), vrefp)
    lines = ["Eurza comparator offset at trim 7 to 9",
             ".include %s" % paths["header"],
             ".include %s" % paths["cells"],
             "vdd vdd 0 %g" % vdd,
             "vstrobe strobe_src 0 " + trim_search.pwl(trim_search.strobe_points(count, vdd)),
             "rstrobe strobe_src strobe 50",
             "vinp inp_src 0 " + trim_search.pwl(positive),
             "vinn inn_src 0 " + trim_search.pwl(negative),
             "rinp inp_src inp 1k",
             "rinn inn_src inn 1k"]
    for bit in range(4):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in OFFSET_CODES]
        lines.append("vtrim%d trim%d 0 %s" % (bit, bit, trim_search.pwl(trim_search.staircase(
            levels, trim_search.TRIM_EDGE_NS))))
    lines += ["xdut vdd 0 inp inn strobe trim0 trim1 trim2 trim3 d db valid comparator",
              "cload_d d 0 80f",
              "cload_db db 0 80f",
              "cload_valid valid 0 20f"]

    stop = trim_search.read_times_ns(count)[-1] + 5
    step = "shell %s %s --offset-step %s" % (sys.executable, paths["script"], paths["folder"])
    control = [".control",
               "set num_threads=1",
               "save v(d)",
               "let pass = 0",
               "while pass lt %d" % OFFSET_STEPS,
               "  tran 10n %gn 0 %gn" % (stop, trim_search.MAX_STEP_NS),
               "  wrdata %s v(d)" % os.path.join(paths["folder"], OFFSET_WAVE),
               "  destroy all",
               "  " + step,
               "  source %s" % os.path.join(paths["folder"], OFFSET_PLAN),
               "  let pass = pass + 1",
               "end",
               ".endc",
               ".end"]
    return "\n".join(lines + control) + "\n"


def offset_step(folder):
    """Callback between transients: halve each interval and set the next levels."""
    with open(os.path.join(folder, OFFSET_STATE)) as handle:
        state = json.load(handle)
    try:
        wave = os.path.join(folder, OFFSET_WAVE)
        with open(wave) as handle:
            times, values = trim_search.parse_wave(handle.read())
        os.remove(wave)
        found = trim_search.decisions(times, values, trim_search.read_times_ns(len(OFFSET_CODES)), state["vdd"])
        state["bounds"] = trim_search.bisect_step([tuple(pair) for pair in state["bounds"]], found)
        state["step"] += 1
        positive, negative = trim_search.input_points(trim_search.levels(state["bounds"]), state["vrefp"])
        commands = [trim_search.alter("vinp", positive), trim_search.alter("vinn", negative)]
    except (OSError, ValueError) as error:
        state["error"] = str(error)
        commands = ["quit"]
    with open(os.path.join(folder, OFFSET_STATE), "w") as handle:
        json.dump(state, handle)
    with open(os.path.join(folder, OFFSET_PLAN), "w") as handle:
        handle.write("*ng_script\n" + "\n".join(commands) + "\n")
    if state["error"]:
        print("offset step failed: %s" % state["error"], file=sys.stderr, flush=True)
        return 1
    return 0


def offset_values(thresholds_mv):
    """Threshold at TRIM 8 and its change a step, in volts, both as the model reads them."""
    low, middle, high = thresholds_mv
    step = (low - high) / 2
    if not step > 0:
        raise BenchError("a higher trim code does not lower the threshold (%.3f, %.3f, %.3f mV)"
                         % tuple(thresholds_mv))
    return {"offset_v": middle * 1e-3, "trim_step_v": step * 1e-3}


# Transistor conversion

CONVERT_STIMULUS = """
* bench reference, input and clock
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 100
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 100
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vinp vinp_src 0 {vcm+vin/2}
Rinp vinp_src vinp 10k
Vinn vinn_src 0 {vcm-vin/2}
Rinn vinn_src vinn 10k
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 50

* tester pins: reset released between edges, normal mode, trim at mid code
Vrst rst_src 0 pwl(0 0 190n 0 191n {vdd})
Rrst rst_src rst_n 50
Vmode mode_src 0 0
Rmode1 mode_src mode1 50
Rmode0 mode_src mode0 50
Vtrimh trimh_src 0 {vdd}
Rtrim3 trimh_src trim3 50
Vtriml triml_src 0 0
Rtrim2 triml_src trim2 50
Rtrim1 triml_src trim1 50
Rtrim0 triml_src trim0 50

* tester loads on the outputs
Cdone done 0 50f
Cbit bit 0 50f
Cbitv bit_valid 0 50f
Cover over 0 50f

xdut vdd 0 vinp vinn vrefp vrefn vcm clk rst_n mode1 mode0 trim3 trim2 trim1 trim0
+ code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 over
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ done bit bit_valid eurza

.options klu
.tran 1n %(stop)gu 0 40n
"""

CODE_BITS = ["code%d" % bit for bit in range(13, -1, -1)]
COARSE_BITS = ["coarse%d" % bit for bit in range(4, -1, -1)]
FINE_BITS = ["fine%d" % bit for bit in range(10, -1, -1)]


def convert_deck(paths, vin, netlist_text):
    """Conversion deck of the first frame after reset, as the convert bench makes it."""
    ports, body = subckt_body(netlist_text, "eurza")
    subckt = [".subckt eurza " + " ".join(ports)]
    subckt += [line.replace("$ROOT", ROOT) for line in body if not line.lower().startswith(".include")]
    subckt.append(".ends eurza")
    if any("$root" in line.lower() for line in subckt):
        raise BenchError("a $ROOT path is left in the converter netlist")
    lines = ["Eurza conversion for the model agreement",
             ".include %s" % paths["header"],
             ".include %s" % paths["cells"],
             ".param vin=%.9g" % vin,
             ".param tclk=125n"]
    lines += subckt
    lines.append(CONVERT_STIMULUS % {"stop": CONVERT_STOP_US})

    read = ["%s" % name for name in CODE_BITS + COARSE_BITS + FINE_BITS]
    control = [".control",
               "set num_threads=1",
               "set xtrtol=7",
               "save vdd done xdut.sample " + " ".join(read),
               "run",
               "let vhalf = vdd[0]/2",
               "meas tran tsample when v(xdut.sample)=$&vhalf fall=1",
               "meas tran tdone0 when v(done)=$&vhalf rise=1",
               "let frame_ns = (tdone0 + 2*125e-9 - (tsample - 8*125e-9))*1e9",
               "let tread = tdone0 + 60e-9",
               "print frame_ns"]
    for name in read:
        control.append("meas tran lv_%s find v(%s) at=$&tread" % (name, name))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def bits_value(levels, names, vdd):
    """Binary value of logic levels read MSB first; a level in between raises."""
    value = 0
    for name in names:
        level = levels["lv_" + name]
        if level > 0.9 * vdd and level < 1.1 * vdd:
            bit = 1
        elif -0.1 * vdd < level < 0.1 * vdd:
            bit = 0
        else:
            raise BenchError("%s reads %.3f V, neither high nor low" % (name, level))
        value = 2 * value + bit
    return value


def conversion_result(text, vdd):
    names = ["frame_ns"] + ["lv_" + name for name in CODE_BITS + COARSE_BITS + FINE_BITS]
    found = read_values(text, names)
    if not math.isclose(found["frame_ns"], 144 * 125, rel_tol=1e-3):
        raise BenchError("the frame between DONE pulses lasted %.1f ns, not 18000 ns" % found["frame_ns"])
    return {"code": bits_value(found, CODE_BITS, vdd), "coarse": bits_value(found, COARSE_BITS, vdd),
            "fine": bits_value(found, FINE_BITS, vdd)}


def agreement_percent(model_code, transistor_code):
    for code in (model_code, transistor_code):
        if code != int(code) or not 0 <= code < CODES:
            raise BenchError("%r is not a 14-bit code" % code)
    return 100.0 * abs(model_code - transistor_code) / CODES


# Parameter file

PARAM_ORDER = (("temperature_c", "vrefp", "vrefn", "vcm", "seed")
               + tuple("%s_%s" % (name, side) for side in SIDES for name in
                       tuple("c1_%d" % segment for segment in range(8))
                       + ("c1_par", "c2", "c2_par", "c3f", "c3g", "c3_par", "cr2", "cr3"))
               + ("offset_v", "trim_step_v", "noise_reset_v", "noise_cr2_v", "noise_cr3_v",
                  "noise_reset2_v", "noise_chain_v") + COMPARATOR_PARTS)


def format_params(values, header):
    missing = [name for name in PARAM_ORDER if name not in values]
    if missing:
        raise BenchError("no value for %s" % ", ".join(missing))
    lines = ["# " + line for line in header]
    for name in PARAM_ORDER:
        if name == "seed":
            lines.append("%-20s %d" % (name, values[name]))
        else:
            lines.append("%-20s %.9g" % (name, values[name]))
    return "\n".join(lines) + "\n"


# Runs

def run_ngspice(folder, name, deck, what):
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError("%s: ngspice exited with %d, see %s" % (what, result.returncode, log_path))
    check_log(text, what)
    return text


def run_runner(runner, arguments, names, what):
    command = [sys.executable, runner] + arguments
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError("%s: the model runner exited with %d" % (what, result.returncode))
    return read_values(result.stdout, names)


# Model noise runs: conversions at each of the runner's inputs
NOISE_FRAMES = 2000
SAMPLED_NOISE_FRAMES = 1000
NOISE_SOURCES = ("reset", "chain", "cr2", "cr3", "comparator")
NOISE_PARTS = NOISE_SOURCES + ("shared", "quantization")


def run_noise(runner, params_path, folder, build, frames, parts):
    """The runner's pooled noise; its lines by input and its parts go to the bench's output."""
    arguments = ["noise", "--params", params_path, "--out", os.path.join(folder, "noise"), "--build", build,
                 "--frames", str(frames)] + (["--parts"] if parts else [])
    result = subprocess.run([sys.executable, runner] + arguments, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError("model noise: the model runner exited with %d" % result.returncode)
    names = ("noise_uv", "noise_upper_uv") + (tuple("noise_%s_uv" % part for part in NOISE_PARTS) if parts else ())
    found = read_values(result.stdout, names)
    inputs = re.findall(r"(?m)^input .*$", result.stdout)
    if not inputs:
        raise BenchError("model noise: the runner printed no input's rms")
    print("noise: every source from .noise at this corner, the comparator from 1 Hz, drawn per switching event "
          "and strobe; rms of the code about each input's mean, pooled")
    for line in inputs:
        print("noise " + line)
    print("noise pooled %.2f uV rms, 95 %% upper bound %.2f uV rms" % (found["noise_uv"], found["noise_upper_uv"]))
    return found


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def progress(text):
    print(text, file=sys.stderr, flush=True)


def extract(paths, settings, netlist_text):
    vdd, vrefp, vrefn, vcm = (settings[name] for name in ("vdd", "vrefp", "vrefn", "vcm"))

    # Measure the loop capacitances
    network, used = loop_network(netlist_text, segment_rails=True, cap_ground="vss_cap")
    text = run_ngspice(paths["folder"], "model_capacitance",
                       capacitance_deck(paths, vdd, vrefp, vrefn, vcm, network, used), "capacitance deck")
    levels = check_latch(text, vdd)
    progress("node 3 stepped with VALID at least %.3f V, D at least %.3f V and DB at most %.3f V"
             % (levels["latch_valid_low"], levels["latch_d_low"], levels["latch_db_high"]))
    values = capacitances(read_values(text, capacitance_names()))
    for side in SIDES:
        cr2_c1, cr2_c2, cr3_c3 = loaded_ratios(values, side)
        progress("side %s: C1 %.4f pF, node 1 rest %.1f fF, C2 %.4f pF, C3 %.1f + %.1f fF, node 3 rest %.1f fF"
                 % (side, c1_total(values, side) * 1e12, values["c1_par_" + side] * 1e15,
                    values["c2_" + side] * 1e12, values["c3f_" + side] * 1e15,
                    values["c3g_" + side] * 1e15, values["c3_par_" + side] * 1e15))
        progress("side %s loaded ratios: Cr2/C1 %.5f, Cr2/C2 %.5f, Cr3/C3 %.5f" % (side, cr2_c1, cr2_c2, cr3_c3))
    progress("capacitances: %.1f s of CPU so far" % cpu_seconds())

    # Run the charge-sharing transients through the real switches
    network, used = loop_network(netlist_text)
    levels = {}
    for run, _, _ in SHARING_RUNS:
        text = run_ngspice(paths["folder"], "model_sharing_" + run,
                           sharing_deck(paths, vdd, vrefp, vrefn, vcm, network, used, run),
                           "charge-sharing deck, %s step" % run)
        levels[run] = read_values(text, sharing_names() + ["opened_valid"])
        if levels[run]["opened_valid"] < 0.9 * vdd:
            raise BenchError("the comparator has not decided before P2 in the %s sharing run" % run)

    # Take Cr2 as node 1 sees it through the P1 switch
    transfer = transfer_capacitances(values, levels["full"], levels["reverse"])
    for side in SIDES:
        progress("side %s: Cr2 takes %.2f fF a volt from node 1, %.2f %% over its AC capacitance of %.2f fF"
                 % (side, transfer["cr2_" + side] * 1e15, 100 * (transfer["cr2_" + side] / values["cr2_" + side] - 1),
                    values["cr2_" + side] * 1e15))

    # Compare each run with the charge equations
    labels = {"plates": "plates into node 1", "shared": "Cr2 from node 1", "dumped2": "Cr2 into node 2",
              "dumped3": "node 3 through C3F"}
    steps = {}
    for run, _, _ in SHARING_RUNS:
        steps[run] = sharing_steps(values, levels[run], transfer)
        for event, (simulated, predicted) in steps[run].items():
            progress("charge sharing, %s step, %s: %.4f mV simulated, %.4f mV from the charge equations (%+.2f %%)"
                     % (run, labels[event], simulated * 1e3, predicted * 1e3, 100 * (simulated / predicted - 1)))

    # Judge how each step changes between runs, because mismatch adds a fixed part to every step
    failed = []
    for first, second in SHARING_PAIRS:
        changes = step_changes(steps[first], steps[second])
        scales = {event: abs(steps[first][event][1]) + abs(steps[second][event][1]) for event in changes}
        for event, (simulated, predicted) in changes.items():
            progress("charge sharing, %s less %s step, %s: %.4f mV simulated, %.4f mV from the charge equations "
                     "(%+.2f %% of the two steps)" % (first, second, labels[event], simulated * 1e3,
                                                        predicted * 1e3,
                                                        100 * step_error(simulated, predicted, scales[event])))
        failed += ["%s less %s step, %s %+.2f %% of the two steps" % (first, second, labels[event], 100 * error)
                   for event, error in sharing_errors(changes, scales=scales)]
    if failed:
        raise BenchError("charge sharing differs from the charge equations by more than %g %% of its steps: %s"
                         % (100 * SHARING_TOLERANCE, "; ".join(failed)))
    for side in SIDES:
        progress("side %s loaded ratios with Cr2's transfer: Cr2/C1 %.5f, Cr2/C2 %.5f, Cr3/C3 %.5f"
                 % ((side,) + loaded_ratios(dict(values, **transfer), side)))
    progress("charge sharing: %.1f s of CPU so far" % cpu_seconds())

    # Measure the switch and comparator noise
    network, used = loop_network(netlist_text)
    spectrum_path = os.path.join(paths["folder"], SPECTRUM_FILE)
    if os.path.exists(spectrum_path):
        os.remove(spectrum_path)
    text = run_ngspice(paths["folder"], "model_noise",
                       noise_deck(paths, vdd, vrefp, vrefn, vcm, network, used, values), "noise deck")
    with open(paths["cells"]) as handle:
        instances = comparator_instances(handle.read())
    with open(spectrum_path) as handle:
        spectrum = handle.read()
    values.update(noise_values(text, spectrum, values, settings["temperature_c"], instances))
    progress("noise: %.1f s of CPU so far" % cpu_seconds())

    # Find the comparator threshold at TRIM 7, 8 and 9
    bounds = offset_start_bounds()
    with open(os.path.join(paths["folder"], OFFSET_STATE), "w") as handle:
        json.dump({"bounds": bounds, "step": 0, "vdd": vdd, "vrefp": vrefp, "error": None}, handle)
    run_ngspice(paths["folder"], "model_offset", offset_deck(paths, vdd, vrefp), "offset deck")
    with open(os.path.join(paths["folder"], OFFSET_STATE)) as handle:
        state = json.load(handle)
    if state["error"]:
        raise BenchError(state["error"])
    if state["step"] != OFFSET_STEPS:
        raise BenchError("only %d of %d offset steps ran" % (state["step"], OFFSET_STEPS))
    thresholds = trim_search.final_offsets([tuple(pair) for pair in state["bounds"]], bounds)
    values.update(offset_values(thresholds))
    progress("comparator threshold at TRIM 7, 8, 9: %s mV" % ", ".join("%.3f" % value for value in thresholds))
    progress("offset: %.1f s of CPU so far" % cpu_seconds())

    # Give the model Cr2's transfer, once the noise deck has used the AC capacitances
    values.update(transfer)
    return values


def settings_from_environment(environment):
    settings = {"vdd": float(environment["SIGNOFF_VDD"]),
                "temperature_c": float(environment["SIGNOFF_TEMP"]),
                "vrefp": float(environment["SIGNOFF_VREFP"]),
                "vrefn": float(environment["SIGNOFF_VREFN"]),
                "vcm": float(environment["SIGNOFF_VCM"]),
                "seed": int(environment.get("SIGNOFF_SEED") or 1),
                "sampled": bool(environment.get("SIGNOFF_SEED")),
                "corner": environment.get("SIGNOFF_CORNER", "?")}
    vin = environment.get("SIGNOFF_VIN")
    settings["vin"] = float(vin) if vin else None
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters from transistor simulations, and the model runs")
    parser.add_argument("--runner", default=RUNNER, help="model runner (default model/run.py)")
    parser.add_argument("--netlist", default=NETLIST, help="converter netlist (default netlist/eurza.spice)")
    parser.add_argument("--offset-step", metavar="FOLDER", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.offset_step:
        return offset_step(args.offset_step)

    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    paths = {"header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
             "cells": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
             "script": os.path.abspath(__file__),
             "folder": folder}
    settings = settings_from_environment(os.environ)
    # A sampled run serves the INL and noise_corners rows alone, even when an input is set
    if settings["sampled"]:
        kind = "INL and noise with mismatch sample %d" % settings["seed"]
    elif settings["vin"] is not None:
        kind = "agreement at vin = %g V" % settings["vin"]
    else:
        kind = "noise and its parts"
    progress("model bench at %s: %s" % (settings["corner"], kind))
    with open(args.netlist) as handle:
        netlist_text = handle.read()

    # Extract the parameters and write them
    values = extract(paths, settings, netlist_text)
    values.update({name: settings[name] for name in ("temperature_c", "vrefp", "vrefn", "vcm", "seed")})
    origin = "%s, %s" % (settings["corner"], "mismatch sample %d" % settings["seed"] if settings["sampled"]
                         else "no mismatch")
    header = ["Model parameters from transistor simulations by bench/model.py, " + origin,
              "Capacitances in F from AC probe currents at %g MHz, with switches, wires and comparator"
              % (AC_HZ / 1e6),
              "cr2 is Cr2 as node 1 sees it through the P1 switch, from two opposite transient steps",
              "Noise in V rms, differential, from .noise",
              "offset_v is the comparator threshold on v3n - v3p at TRIM 8, trim_step_v its fall a code"]
    params_path = os.path.join(folder, "params.txt")
    with open(params_path, "w") as handle:
        handle.write(format_params(values, header))
    progress("wrote %s" % params_path)
    build = os.path.join(folder, "build")

    if settings["vin"] is not None and not settings["sampled"]:
        # Convert the same input on transistors and in the model
        progress("transistor conversion of %g V, about 4 minutes of CPU" % settings["vin"])
        text = run_ngspice(folder, "model_convert", convert_deck(paths, settings["vin"], netlist_text),
                           "conversion deck")
        transistor = conversion_result(text, settings["vdd"])
        model = run_runner(args.runner, ["convert", "--params", params_path, "--vin", repr(settings["vin"]),
                                         "--build", build], ("code", "coarse", "fine"), "model conversion")
        progress("transistor code %d (coarse %d, fine %d)" % (transistor["code"], transistor["coarse"],
                                                             transistor["fine"]))
        progress("model code %d (coarse %d, fine %d)" % (model["code"], model["coarse"], model["fine"]))
        print("agreement_pct_fs = %.6g" % agreement_percent(model["code"], transistor["code"]))
    elif settings["sampled"]:
        # Ramp the model with this sample and without it
        nominal_path = os.path.join(folder, "params_nominal.txt")
        with open(nominal_path, "w") as handle:
            handle.write(format_params(nominal(values), header + [
                "C1 units of each side set to their mean, since a sampled run has no unsampled netlist"]))
        names = ("inl_lsb12", "inl_fine_lsb12", "inl_mismatch_lsb12")
        found = run_runner(args.runner, ["inl", "--params", params_path, "--nominal", nominal_path,
                                         "--out", os.path.join(folder, "inl"), "--build", build], names, "model INL")
        for name in names:
            print("%s = %.6g" % (name, found[name]))

        # Pool the noise of this sample, the total alone
        found = run_noise(args.runner, params_path, folder, build, SAMPLED_NOISE_FRAMES, False)
        print("noise_sampled_uv = %.6g" % found["noise_uv"])
        print("noise_sampled_upper_uv = %.6g" % found["noise_upper_uv"])
    else:
        # Run the model's repeated conversions, then again without each source
        found = run_noise(args.runner, params_path, folder, build, NOISE_FRAMES, True)
        for name in ("noise_uv", "noise_upper_uv") + tuple("noise_%s_uv" % source for source in NOISE_PARTS):
            print("%s = %.6g" % (name, found[name]))
    progress("model bench: %.1f s of CPU" % cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
