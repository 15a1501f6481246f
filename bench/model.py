"""Model parameters and agreement."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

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
    """Excitations of the AC deck: run name, (source, sign) pairs, probed sources."""
    runs = []
    for segment in range(len(SEGMENT_UNITS)):
        runs.append(("seg%d" % segment, (("vrefp%d_src" % segment, 1), ("vrefn%d_src" % segment, 1)),
                     ("vh_n1p", "vh_n1n")))
    runs.append(("node1", (("vh_n1p", 1), ("vh_n1n", -1)), ("vh_n1p", "vh_n1n")))
    for side in SIDES:
        runs.append(("node2%s" % side, (("vh_n2%s" % side, 1),), ("vh_n2%s" % side, "vh_n3%s" % side, "v_cap")))
        runs.append(("node3%s" % side, (("vh_n3%s" % side, 1),), ("vh_n3%s" % side, "vh_n2%s" % side, "v_cap")))
    runs.append(("node3", (("vh_n3p", 1), ("vh_n3n", -1)), ("vh_n3p", "vh_n3n")))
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


def capacitance_deck(paths, vdd, vrefp, vrefn, vcm, network, used):
    lines = deck_start("Eurza loop capacitances", paths, vdd, vrefp, vrefn, vcm) + ["v_cap vss_cap 0 0"]
    for segment in range(len(SEGMENT_UNITS)):
        lines.append("vrefp%d_src vrefp%d 0 dc %g ac 0" % (segment, segment, vrefp))
        lines.append("vrefn%d_src vrefn%d 0 dc %g ac 0" % (segment, segment, vrefn))
    for node in TOP_NODES:
        lines.append("vh_%s %s 0 dc %g ac 0" % (node, node, vrefp))
    lines += control_sources(used, ("enhi",) + ALL_HIGH + TRIM_MIDDLE, vdd)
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
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def capacitance_names():
    return [probe_name(run, source) for run, _, probes in ac_runs() for source in probes]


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


def joined_capacitance(values, side):
    """Capacitance of the joined network to ground and the fixed plates, Cr included."""
    return (c1_total(values, side) + sum(values["%s_%s" % (name, side)]
            for name in ("c1_par", "c2", "c2_par", "c3g", "c3_par", "cr2", "cr3")))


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
# there switches the preamplifier's input pair fully.
# The plates sample 0.1 V inside the references, so node 1 moves 0.1 V a
# side. A full 0.45 V step would take it above VDD at 1.7 V, where the PMOS
# switches leak.
SHARING_INPUT_V = 0.7
SHARING_EVENTS = (("rst", 0, 100), ("jn", 0, 100), ("p1", 0, 100), ("p2", 0, 100), ("smp", 0, 150),
                  ("enhi", 0, None), ("p1", 250, 350), ("p2", 400, 500))
SHARING_READS_NS = {"start": 140, "plates": 240, "shared": 340, "opened": 390, "dumped": 490}
SHARING_STOP_NS = 500
EDGE_NS = 1


def pulse_points(windows, vdd):
    """PWL points of a control high over each (on, off) window in ns."""
    points = [(0.0, vdd if windows[0][0] == 0 else 0.0)]
    for on, off in windows:
        if on > 0:
            points += [(on, 0.0), (on + EDGE_NS, vdd)]
        if off is not None:
            points += [(off, vdd), (off + EDGE_NS, 0.0)]
    return points


def sharing_sources(used, vdd):
    windows = {}
    for net, on, off in SHARING_EVENTS:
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


def sharing_deck(paths, vdd, vrefp, vrefn, vcm, network, used):
    lines = deck_start("Eurza loop charge sharing", paths, vdd, vrefp, vrefn, vcm, SHARING_INPUT_V)
    lines.append("v_keep keep 0 %g" % vrefp)
    for node in TOP_NODES:
        lines.append("r_keep_%s %s keep %g" % (node, node, NOISE_KEEPER_OHM))
    lines += sharing_sources(used, vdd)
    lines += network
    control = [".control", "set num_threads=1", "save " + " ".join(sharing_nodes()),
               "tran 0.1n %dn 0 2n" % SHARING_STOP_NS]
    for read, time in SHARING_READS_NS.items():
        for node in sharing_nodes():
            control.append("meas tran %s_%s find v(%s) at=%dn" % (read, node, node, time))
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def sharing_names():
    return ["%s_%s" % (read, node) for read in SHARING_READS_NS for node in sharing_nodes()]


def solve_node2_node3(values, side, a2, a3, q2, q3):
    c3f = values["c3f_" + side]
    c22, c33 = a2 + c3f, a3 + c3f
    det = c22 * c33 - c3f * c3f
    return (q2 * c33 + q3 * c3f) / det, (q3 * c22 + q2 * c3f) / det


def sharing_steps(values, levels):
    """Differential steps of each event, simulated and from the charge equations."""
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
        predicted[("shared", side)] = (node1 * v1 + cap("cr2") * vr2) / (node1 + cap("cr2")) - v1
        simulated[("shared", side)] = level("shared", "n1" + side) - v1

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


# Noise

def charge_probe(values, side):
    """Top-plate charge of the joined network over its capacitance, as a voltage."""
    def capacitance(*names):
        return sum(values["%s_%s" % (name, side)] for name in names)

    total = joined_capacitance(values, side)
    terms = ["%.9g*v(n1%s)" % ((c1_total(values, side) + capacitance("c1_par")) / total, side),
             "%.9g*v(n2%s)" % (capacitance("c2", "c2_par") / total, side),
             "%.9g*v(n3%s)" % (capacitance("c3g", "c3_par") / total, side),
             "%.9g*v(r2%s)" % (capacitance("cr2") / total, side),
             "%.9g*v(r3%s)" % (capacitance("cr3") / total, side)]
    for segment in range(len(SEGMENT_UNITS)):
        terms.append("-%.9g*v(b%d%s)" % (values["c1_%d_%s" % (segment, side)] / total, segment, side))
    return " + ".join(terms).replace("+ -", "- ")


# Each run: switches closed, output, band
# Comparator noise starts at 10 kHz, because slower noise hardly moves within
# an 18 us frame and acts as offset there.
NOISE_RUNS = (
    ("reset", ("rst", "smp", "jn", "p1", "p2"), "v(q_reset)", "1k", "1T"),
    ("cr2", ("rst", "smp", "jn", "p1"), "v(q_cr2)", "1k", "1T"),
    ("cr3", ("rst", "smp", "jn", "p1"), "v(q_cr3)", "1k", "1T"),
    ("comparator", ("enhi", "p1") + ALL_HIGH + TRIM_MIDDLE, "v(xcmp.o3p,xcmp.o3n)", "10k", "10G"),
)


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
    lines.append("b_q_reset q_reset 0 v = (%s) - (%s)" % (charge_probe(values, "p"), charge_probe(values, "n")))
    lines.append("b_q_cr2 q_cr2 0 v = v(r2p) - v(n1p) - v(r2n) + v(n1n)")
    lines.append("b_q_cr3 q_cr3 0 v = v(r3p) - v(n2p) - v(r3n) + v(n2n)")
    lines += control_sources(used, NOISE_RUNS[0][1], vdd)
    lines += network

    # Leave KLU off, because it breaks .noise
    control = [".control", "set num_threads=1"]
    for name, high, output, start, stop in NOISE_RUNS:
        control += alter_controls(used, high, vdd)
        control.append("noise %s v_keep3p dec 20 %s %s 1" % (output, start, stop))
        if name == "comparator":
            control.append("print all")
        control.append("let noise_%s = onoise_total" % name)
        control.append("print noise_%s" % name)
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


def noise_values(text, values, temperature_c, instances):
    found = read_values(text, ("noise_reset", "noise_cr2", "noise_cr3", "noise_comparator",
                               "comparator_gain"))
    if not found["comparator_gain"] > 10:
        raise BenchError("the preamplifier gain at node 3 is %.3g" % found["comparator_gain"])
    shares, devices = resistor_shares(text.split("noise_cr3 =")[-1], instances)
    print("poly resistors: %d in the comparator, %s of its output noise power"
          % (devices, ", ".join("%.3g %% from %s" % (100 * share, group) for group, share in sorted(shares.items()))),
          file=sys.stderr, flush=True)
    silent = [group for group, share in shares.items() if not share > 0]
    if silent:
        raise BenchError("%s make no noise in .noise, a simulator fault" % ", ".join(sorted(silent)))

    # Compare each switch figure with kT/C of the capacitance it leaves charged
    energy = kt(temperature_c)
    for name, capacitance in (("reset", joined_capacitance(values, "p")),
                              ("cr2", values["cr2_p"]), ("cr3", values["cr3_p"])):
        print("noise %s %.2f uV rms differential, %.3f of sqrt(2kT/C)"
              % (name, found["noise_" + name] * 1e6, found["noise_" + name] / math.sqrt(2 * energy / capacitance)),
              file=sys.stderr, flush=True)
    comparator = found["noise_comparator"] / found["comparator_gain"]
    print("comparator %.2f uV rms at node 3, preamplifier gain %.1f"
          % (comparator * 1e6, found["comparator_gain"]), file=sys.stderr, flush=True)
    return {"noise_reset_v": found["noise_reset"], "noise_cr2_v": found["noise_cr2"],
            "noise_cr3_v": found["noise_cr3"], "noise_comparator_v": comparator}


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
               + ("offset_v", "trim_step_v", "noise_reset_v", "noise_cr2_v", "noise_cr3_v", "noise_comparator_v"))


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
    values = capacitances(read_values(text, capacitance_names()))
    for side in SIDES:
        cr2_c1, cr2_c2, cr3_c3 = loaded_ratios(values, side)
        progress("side %s: C1 %.4f pF, node 1 rest %.1f fF, C2 %.4f pF, C3 %.1f + %.1f fF, node 3 rest %.1f fF"
                 % (side, c1_total(values, side) * 1e12, values["c1_par_" + side] * 1e15,
                    values["c2_" + side] * 1e12, values["c3f_" + side] * 1e15,
                    values["c3g_" + side] * 1e15, values["c3_par_" + side] * 1e15))
        progress("side %s loaded ratios: Cr2/C1 %.5f, Cr2/C2 %.5f, Cr3/C3 %.5f" % (side, cr2_c1, cr2_c2, cr3_c3))
    progress("capacitances: %.1f s of CPU so far" % cpu_seconds())

    # Compare charge sharing through the real switches with the charge equations
    network, used = loop_network(netlist_text)
    text = run_ngspice(paths["folder"], "model_sharing",
                       sharing_deck(paths, vdd, vrefp, vrefn, vcm, network, used), "charge-sharing deck")
    steps = sharing_steps(values, read_values(text, sharing_names()))
    labels = {"plates": "plates into node 1", "shared": "Cr2 from node 1", "dumped2": "Cr2 into node 2",
              "dumped3": "node 3 through C3F"}
    for event, (simulated, predicted) in steps.items():
        progress("charge sharing, %s: %.3f mV simulated, %.3f mV from the extracted capacitances"
                 % (labels[event], simulated * 1e3, predicted * 1e3))
    progress("charge sharing: %.1f s of CPU so far" % cpu_seconds())

    # Measure the switch and comparator noise
    network, used = loop_network(netlist_text)
    text = run_ngspice(paths["folder"], "model_noise",
                       noise_deck(paths, vdd, vrefp, vrefn, vcm, network, used, values), "noise deck")
    with open(paths["cells"]) as handle:
        instances = comparator_instances(handle.read())
    values.update(noise_values(text, values, settings["temperature_c"], instances))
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
    # A sampled run serves the INL row alone, even when an input is set
    if settings["sampled"]:
        kind = "INL with mismatch sample %d" % settings["seed"]
    elif settings["vin"] is not None:
        kind = "agreement at vin = %g V" % settings["vin"]
    else:
        kind = "noise"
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
    else:
        # Run the model's repeated conversions with each noise source
        names = ("noise_uv", "noise_reset_uv", "noise_cr_uv", "noise_comparator_uv")
        found = run_runner(args.runner, ["noise", "--params", params_path, "--out", os.path.join(folder, "noise"),
                                         "--build", build], names, "model noise")
        print("noise is an estimate from .noise of each switch and the comparator, applied in the model")
        for name in names:
            print("%s = %.6g" % (name, found[name]))
    progress("model bench: %.1f s of CPU" % cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
