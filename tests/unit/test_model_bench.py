"""Model bench tests."""

import json
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))
import model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases")
UNIT = 80e-15


def known_network():
    """Capacitances of a made-up network, every value different and the sides unequal."""
    values = {}
    for side, scale in (("p", 1.0), ("n", 1.03)):
        for segment, units in enumerate(model.SEGMENT_UNITS):
            values["c1_%d_%s" % (segment, side)] = units * UNIT * scale * (1 + 0.002 * segment)
        values.update({"c1_par_" + side: 28e-15 * scale, "c2_" + side: 64 * UNIT * scale,
                       "c2_par_" + side: 40e-15 * scale, "c3f_" + side: 8 * UNIT * scale,
                       "c3g_" + side: 7.5 * UNIT * scale, "c3_par_" + side: 270e-15 * scale,
                       "cr2_" + side: 86e-15 * scale, "cr3_" + side: 91e-15 * scale})
    return values


def probe_readings(values):
    """What each AC run reads on its probes for a network of ideal capacitors."""
    readings = {}
    for segment in range(len(model.SEGMENT_UNITS)):
        for side in model.SIDES:
            readings["c_seg%d_vh_n1%s" % (segment, side)] = values["c1_%d_%s" % (segment, side)]
    for side, sign in (("p", 1), ("n", -1)):
        node1 = model.c1_total(values, side) + values["c1_par_" + side]
        node2 = values["c2_" + side] + values["c2_par_" + side] + values["c3f_" + side]
        node3 = values["c3f_" + side] + values["c3g_" + side] + values["c3_par_" + side]
        readings["c_node1_vh_n1" + side] = -sign * node1
        readings["c_node2%s_vh_n2%s" % (side, side)] = -node2
        readings["c_node2%s_vh_n3%s" % (side, side)] = values["c3f_" + side]
        readings["c_node2%s_v_cap" % side] = values["c2_" + side]
        readings["c_node3%s_vh_n3%s" % (side, side)] = -node3
        readings["c_node3%s_vh_n2%s" % (side, side)] = values["c3f_" + side]
        readings["c_node3%s_v_cap" % side] = values["c3g_" + side]
        readings["c_node3_vh_n3" + side] = -sign * node3
        readings["c_cr_vh_r2" + side] = -sign * values["cr2_" + side]
        readings["c_cr_vh_r3" + side] = -sign * values["cr3_" + side]
    return readings


def ideal_network(values):
    """Ideal capacitors in place of the loop blocks, bottom plates fed from each segment's rails."""
    lines = []
    for segment in range(len(model.SEGMENT_UNITS)):
        for side, rail in (("p", "vrefp%d" % segment), ("n", "vrefn%d" % segment)):
            lines.append("rsel%d%s b%d%s %s 200" % (segment, side, segment, side, rail))
            lines.append("cb%d%s b%d%s vss 5f" % (segment, side, segment, side))
            lines.append("c1_%d%s n1%s b%d%s %.6g" % (segment, side, side, segment, side,
                                                     values["c1_%d_%s" % (segment, side)]))
    for side in model.SIDES:
        lines += ["c1par%s n1%s vss %.6g" % (side, side, values["c1_par_" + side]),
                  "c2%s n2%s vss_cap %.6g" % (side, side, values["c2_" + side]),
                  "c2par%s n2%s vss %.6g" % (side, side, values["c2_par_" + side]),
                  "c3f%s n3%s n2%s %.6g" % (side, side, side, values["c3f_" + side]),
                  "c3g%s n3%s vss_cap %.6g" % (side, side, values["c3g_" + side]),
                  "c3par%s n3%s vss %.6g" % (side, side, values["c3_par_" + side]),
                  "cr2%s r2%s vss %.6g" % (side, side, values["cr2_" + side]),
                  "cr3%s r3%s vss %.6g" % (side, side, values["cr3_" + side])]
    return lines


class Capacitances(unittest.TestCase):
    def assert_close(self, found, truth, tolerance):
        for name, want in truth.items():
            self.assertLess(abs(found[name] / want - 1), tolerance, "%s: %.5g against %.5g" % (name, found[name], want))

    def test_known_readings(self):
        print("capacitances: made-up network read back from its probe currents")
        truth = known_network()
        self.assert_close(model.capacitances(probe_readings(truth)), truth, 1e-9)

    def test_ideal_network_in_ngspice(self):
        print("capacitances: ideal capacitors through the capacitance deck in ngspice, node 3 within 0.01 %")
        truth = known_network()
        with tempfile.TemporaryDirectory() as folder:
            empty = os.path.join(folder, "empty.spice")
            with open(empty, "w") as handle:
                handle.write("* nothing\n")
            paths = {"header": empty, "cells": empty}
            deck = model.capacitance_deck(paths, 1.8, 1.35, 0.45, 0.9, ideal_network(truth), set())
            deck_path = os.path.join(folder, "deck.spice")
            with open(deck_path, "w") as handle:
                handle.write(deck)
            result = subprocess.run(["ngspice", "-b", deck_path], stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, cwd=folder)
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        readings = model.read_values(result.stdout, model.capacitance_names())
        self.assert_close(model.capacitances(readings), truth, 0.01)

        # Check node 3's transient readings tightly
        expected = probe_readings(truth)
        for run, _, probes in model.NODE3_RUNS:
            for source in probes:
                name = model.probe_name(run, source)
                self.assertLess(abs(readings[name] / expected[name] - 1), 1e-4, name)

    def test_sides_differ_enough_to_show_a_swap(self):
        truth = known_network()
        for name in ("c1_4", "c2", "c3_par", "cr2"):
            self.assertGreater(truth[name + "_n"] / truth[name + "_p"], 1.02)

    def test_doubled_node_reading_is_refused(self):
        print("capacitances: a node-3 probe read twice too high is refused")
        readings = probe_readings(known_network())
        readings["c_node3_vh_n3p"] *= 2
        with self.assertRaises(model.BenchError):
            model.capacitances(readings)

    def test_halved_cr_reading_is_refused(self):
        readings = probe_readings(known_network())
        readings["c_cr_vh_r3n"] /= 2
        with self.assertRaises(model.BenchError):
            model.capacitances(readings)

    def test_wrong_sign_is_refused(self):
        truth = known_network()
        readings = probe_readings(truth)
        readings["c_cr_vh_r2p"] = -readings["c_cr_vh_r2p"]
        with self.assertRaises(model.BenchError):
            model.capacitances(readings)

    def test_swapped_segments_are_refused(self):
        truth = known_network()
        readings = probe_readings(truth)
        readings["c_seg3_vh_n1p"], readings["c_seg4_vh_n1p"] = readings["c_seg4_vh_n1p"], readings["c_seg3_vh_n1p"]
        with self.assertRaises(model.BenchError):
            model.capacitances(readings)

    def test_disagreeing_coupling_is_refused(self):
        truth = known_network()
        readings = probe_readings(truth)
        readings["c_node3n_vh_n2n"] *= 1.05
        with self.assertRaises(model.BenchError):
            model.capacitances(readings)

    def test_nominal_keeps_each_side_total(self):
        print("capacitances: nominal file sets each side's C1 units to that side's mean")
        truth = known_network()
        flat = model.nominal(truth)
        for side in model.SIDES:
            self.assertAlmostEqual(model.c1_total(flat, side) / model.c1_total(truth, side), 1.0, places=12)
            unit = flat["c1_0_%s" % side] / model.SEGMENT_UNITS[0]
            for segment, units in enumerate(model.SEGMENT_UNITS):
                self.assertAlmostEqual(flat["c1_%d_%s" % (segment, side)] / (units * unit), 1.0, places=12)
        self.assertGreater(flat["c1_4_n"] / flat["c1_4_p"], 1.02)
        self.assertEqual(flat["cr2_p"], truth["cr2_p"])


class Sharing(unittest.TestCase):
    def two_capacitors(self, cr2):
        """Node 1 and Cr2 of 102 fF each; node 1 of side p at 1 V, everything else at 0 V."""
        values = known_network()
        for side in model.SIDES:
            for segment, units in enumerate(model.SEGMENT_UNITS):
                values["c1_%d_%s" % (segment, side)] = units * 1e-15
            values["c1_par_" + side] = 0.0
            values["cr2_" + side] = cr2
        levels = {name: 0.0 for name in model.sharing_names()}
        levels["plates_n1p"] = 1.0
        return values, levels

    def test_equal_capacitors_halve_the_step(self):
        print("charge sharing: two equal capacitors at 1 V and 0 V meet at 0.5 V, read once P1 has opened")
        values, levels = self.two_capacitors(102e-15)
        levels["opened_n1p"] = 0.5
        levels["shared_n1p"] = 0.25
        simulated, predicted = model.sharing_steps(values, levels)["shared"]
        self.assertAlmostEqual(simulated, -0.5, places=12)
        self.assertAlmostEqual(predicted, -0.5, places=12)

    def test_double_cr2_shows(self):
        values, levels = self.two_capacitors(204e-15)
        _, predicted = model.sharing_steps(values, levels)["shared"]
        self.assertAlmostEqual(predicted, -2.0 / 3, places=12)

    def test_n_side_step_counts_against(self):
        values, levels = self.two_capacitors(102e-15)
        levels["plates_n1p"] = 0.0
        levels["plates_n1n"] = 1.0
        _, predicted = model.sharing_steps(values, levels)["shared"]
        self.assertAlmostEqual(predicted, 0.5, places=12)

    def test_transfer_overrides_ac_capacitance(self):
        values, levels = self.two_capacitors(102e-15)
        _, predicted = model.sharing_steps(values, levels, {"cr2_p": 204e-15, "cr2_n": 204e-15})["shared"]
        self.assertAlmostEqual(predicted, -2.0 / 3, places=12)

    def test_pulse_points(self):
        self.assertEqual(model.pulse_points([(0, 100)], 1.8), [(0.0, 1.8), (100, 1.8), (101, 0.0)])
        self.assertEqual(model.pulse_points([(250, 350)], 1.8),
                         [(0.0, 0.0), (250, 0.0), (251, 1.8), (350, 1.8), (351, 0.0)])


class Transfer(unittest.TestCase):
    """Node 1 of 8 pF and a Cr2 that takes 2 % more than its AC capacitance, plus a fixed injection."""

    NODE1 = 8e-12
    AC = 86e-15

    def values(self):
        values = known_network()
        for side in model.SIDES:
            for segment, units in enumerate(model.SEGMENT_UNITS):
                values["c1_%d_%s" % (segment, side)] = self.NODE1 * units / sum(model.SEGMENT_UNITS)
            values["c1_par_" + side] = 0.0
            values["cr2_" + side] = self.AC
        return values

    def run_levels(self, step, cr2, injection):
        """Levels of one run: node 1 of side p moves up by step, side n down, Cr2 rests at 1.35 V."""
        levels = {}
        for side, sign in (("p", 1), ("n", -1)):
            before = 1.35 + sign * step
            after = (self.NODE1 * before + cr2[side] * 1.35) / (self.NODE1 + cr2[side]) + injection[side]
            levels.update({"plates_n1" + side: before, "plates_r2" + side: 1.35,
                           "shared_n1" + side: after, "opened_n1" + side: after})
        return levels

    def test_known_transfer_in_spite_of_injection(self):
        print("transfer: Cr2 of +2 % on side p and +1 % on side n found through a one-sided injection")
        cr2 = {"p": 1.02 * self.AC, "n": 1.01 * self.AC}
        injection = {"p": 40e-6, "n": -5e-6}
        full = self.run_levels(0.1, cr2, injection)
        reverse = self.run_levels(-0.1, cr2, injection)
        found = model.transfer_capacitances(self.values(), full, reverse)
        self.assertAlmostEqual(found["cr2_p"] / cr2["p"], 1.0, places=9)
        self.assertAlmostEqual(found["cr2_n"] / cr2["n"], 1.0, places=9)

    def test_runs_in_either_order(self):
        cr2 = {"p": 1.02 * self.AC, "n": 1.02 * self.AC}
        full = self.run_levels(0.1, cr2, {"p": 0.0, "n": 0.0})
        reverse = self.run_levels(-0.1, cr2, {"p": 0.0, "n": 0.0})
        found = model.transfer_capacitances(self.values(), reverse, full)
        self.assertAlmostEqual(found["cr2_p"] / cr2["p"], 1.0, places=9)

    def test_no_step_between_runs_fails(self):
        print("transfer: two runs at the same level, or a node 1 that gains charge, must fail")
        cr2 = {"p": self.AC, "n": self.AC}
        same = self.run_levels(0.1, cr2, {"p": 0.0, "n": 0.0})
        with self.assertRaises(model.BenchError):
            model.transfer_capacitances(self.values(), same, dict(same))
        reverse = self.run_levels(-0.1, cr2, {"p": 0.0, "n": 0.0})
        for levels in (same, reverse):
            levels["opened_n1p"] = levels["plates_n1p"]
        same["opened_n1p"] += 1e-3
        with self.assertRaises(model.BenchError):
            model.transfer_capacitances(self.values(), same, reverse)

    def test_tolerance(self):
        print("sharing check: 0.4 % passes, 0.6 % fails in either direction, a missing step fails")
        self.assertEqual(model.sharing_errors({"shared": (1.004, 1.0), "plates": (-0.996, -1.0)}), [])
        failed = model.sharing_errors({"shared": (1.006, 1.0), "plates": (-0.994, -1.0)})
        self.assertEqual([event for event, _ in failed], ["shared", "plates"])
        self.assertAlmostEqual(failed[0][1], 0.006)
        self.assertAlmostEqual(failed[1][1], -0.006)
        with self.assertRaises(model.BenchError):
            model.sharing_errors({"shared": (float("nan"), 1.0)})
        with self.assertRaises(model.BenchError):
            model.sharing_errors({"shared": (1.0, 0.0)})

    def test_microvolt_steps_are_not_judged(self):
        print("sharing check: an error under 1 uV passes, a larger one on the same step fails")
        self.assertEqual(model.sharing_errors({"dumped3": (-5.0e-6, -5.4e-6)}), [])
        failed = model.sharing_errors({"dumped3": (-5.0e-6, -7.4e-6)})
        self.assertEqual([event for event, _ in failed], ["dumped3"])
        self.assertEqual(model.sharing_errors({"dumped3": (-7.4e-6, -5.0e-6)})[0][0], "dumped3")

    def test_change_judged_against_its_steps(self):
        print("sharing check: a change between runs is judged as a share of its two steps")
        changes = {"shared": (0.995, 1.0)}
        self.assertEqual(model.sharing_errors(changes, scales={"shared": 2.5}), [])
        failed = model.sharing_errors(changes, scales={"shared": 0.5})
        self.assertAlmostEqual(failed[0][1], -0.01)
        with self.assertRaises(model.BenchError):
            model.sharing_errors(changes, scales={})


class Latch(unittest.TestCase):
    def text(self, valid=(1.8, 1.8), d=(1.8, 1.8), db=(0.0, 0.0)):
        lines = []
        for node, (low, high) in (("valid", valid), ("d", d), ("db", db)):
            lines.append("latch_%s_low           =  %e at=  6.0e-08" % (node, low))
            lines.append("latch_%s_high          =  %e at=  7.0e-08" % (node, high))
        return "\n".join(lines) + "\n"

    def test_held_decision_passes(self):
        print("latch: VALID and D high and DB low through every step passes")
        levels = model.check_latch(self.text(d=(1.79, 1.81), db=(-0.01, 0.01)), 1.8)
        self.assertEqual(levels["latch_d_low"], 1.79)

    def test_undecided_or_lost_decision_fails(self):
        print("latch: a metastable, reversed or lost decision fails")
        for levels in ({"valid": (1.09, 1.09), "d": (1.09, 1.09), "db": (1.09, 1.09)},
                       {"valid": (0.0, 0.0)},
                       {"d": (0.0, 0.0), "db": (1.8, 1.8)},
                       {"d": (1.8, 1.8), "db": (1.8, 1.8)},
                       {"valid": (0.4, 1.8)},
                       {"d": (0.9, 1.8)},
                       {"db": (0.0, 0.9)}):
            with self.assertRaises(model.BenchError, msg=str(levels)):
                model.check_latch(self.text(**levels), 1.8)

    def test_missing_or_garbled_reading_fails(self):
        text = self.text()
        with self.assertRaises(model.BenchError):
            model.check_latch("\n".join(line for line in text.splitlines() if "db_high" not in line), 1.8)
        with self.assertRaises(model.BenchError):
            model.check_latch(text.replace("latch_d_low           =  1.800000e+00", "latch_d_low = nan"), 1.8)


class Node3Steps(unittest.TestCase):
    def level(self, source, time_ns):
        """Value of a node-3 source's B expression at a time, evaluated in Python."""
        expression = model.ramped_level(1.35, model.node3_moves(source))
        expression = re.sub(r"(\d)n\b", r"\1e-9", expression)
        return eval(expression, {"time": time_ns * 1e-9, "cos": math.cos, "min": min, "max": max})

    def test_steps_are_centred_on_rest(self):
        print("node 3 steps: each run steps from half a step below rest to half a step above")
        for (run, excited, _), read in zip(model.NODE3_RUNS, model.step_times()):
            for source in ("vh_n3p", "vh_n3n"):
                sign = dict(excited).get(source, 0)
                before = self.level(source, read["before"])
                after = self.level(source, read["after"])
                self.assertAlmostEqual(before, 1.35 - sign * model.STEP_V / 2, places=12, msg=run)
                self.assertAlmostEqual(after, 1.35 + sign * model.STEP_V / 2, places=12, msg=run)

    def test_push_sets_side_n_high_before_strobe(self):
        difference = self.level("vh_n3n", model.STROBE_NS) - self.level("vh_n3p", model.STROBE_NS)
        self.assertAlmostEqual(difference, model.PUSH_V, places=12)
        self.assertAlmostEqual(self.level("vh_n3n", 0.0), 1.35, places=12)

    def test_reads_are_clear_of_every_ramp(self):
        print("node 3 steps: no charge is read within one time step of a ramp")
        starts = [start for source in ("vh_n3p", "vh_n3n") for start, _ in model.node3_moves(source)]
        for read in model.step_times():
            for time in (read["before"], read["after"]):
                for start in starts:
                    self.assertFalse(start - model.MAX_STEP_NS <= time <= start + model.RAMP_NS + model.MAX_STEP_NS,
                                     "read at %g ns, ramp from %g ns" % (time, start))


class Offset(unittest.TestCase):
    def test_threshold_and_step(self):
        print("offset: TRIM 8 threshold and step from TRIM 7 and 9")
        found = model.offset_values([1.281, 0.094, -1.094])
        self.assertAlmostEqual(found["offset_v"], 0.094e-3)
        self.assertAlmostEqual(found["trim_step_v"], 1.1875e-3)

    def test_negative_offset_keeps_its_sign(self):
        found = model.offset_values([-1.5, -2.7, -3.9])
        self.assertAlmostEqual(found["offset_v"], -2.7e-3)
        self.assertAlmostEqual(found["trim_step_v"], 1.2e-3)

    def test_reversed_trim_is_refused(self):
        with self.assertRaises(model.BenchError):
            model.offset_values([-1.094, 0.094, 1.281])


class OffsetStep(unittest.TestCase):
    def run_step(self, wave_text):
        directory = tempfile.TemporaryDirectory()
        self.addCleanup(directory.cleanup)
        folder = directory.name
        bounds = model.offset_start_bounds()
        with open(os.path.join(folder, model.OFFSET_STATE), "w") as handle:
            json.dump({"bounds": bounds, "step": 0, "vdd": 1.8, "vrefp": 1.35, "error": None}, handle)
        if wave_text is not None:
            with open(os.path.join(folder, model.OFFSET_WAVE), "w") as handle:
                handle.write(wave_text)
        status = model.offset_step(folder)
        with open(os.path.join(folder, model.OFFSET_STATE)) as handle:
            state = json.load(handle)
        with open(os.path.join(folder, model.OFFSET_PLAN)) as handle:
            plan = handle.read()
        return status, bounds, state, plan

    def wave(self, highs):
        """D high from just after the strobe of each listed code until the next strobe."""
        times, levels = [0.0], [0.0]
        for index, read in enumerate(model.trim_search.read_times_ns(len(model.OFFSET_CODES))):
            strobe = read - model.trim_search.READ_NS
            times += [(strobe + 1) * 1e-9, (strobe + 1.2) * 1e-9]
            levels += [levels[-1], 1.8 if index in highs else 0.0]
        times.append(times[-1] + 200e-9)
        levels.append(levels[-1])
        return "".join("%.6e %g\n" % pair for pair in zip(times, levels))

    def test_halves_each_interval(self):
        print("offset step: a high decision keeps the lower half, a low one the upper half")
        status, bounds, state, plan = self.run_step(self.wave({0, 2}))
        self.assertEqual(status, 0)
        self.assertEqual(state["step"], 1)
        for (low, high), (new_low, new_high), above in zip(bounds, state["bounds"], (True, False, True)):
            middle = (low + high) / 2
            self.assertEqual((new_low, new_high), (low, middle) if above else (middle, high))
        self.assertIn("alter @vinp[pwl]", plan)

    def test_missing_wave_fails(self):
        status, _, state, plan = self.run_step(None)
        self.assertEqual(status, 1)
        self.assertTrue(state["error"])
        self.assertIn("quit", plan)

    def test_garbled_wave_fails(self):
        status, _, state, plan = self.run_step("0 0\n1e-9 x\n")
        self.assertEqual(status, 1)
        self.assertIn("quit", plan)


class Conversion(unittest.TestCase):
    def log(self, code, coarse, fine, vdd=1.8, frame_ns=18000.0):
        lines = ["frame_ns = %g" % frame_ns]
        for names, value in ((model.CODE_BITS, code), (model.COARSE_BITS, coarse), (model.FINE_BITS, fine)):
            for index, name in enumerate(names):
                bit = (value >> (len(names) - 1 - index)) & 1
                lines.append("lv_%s = %.6e" % (name, vdd * bit + 0.001))
        return "\n".join(lines) + "\n"

    def test_reads_codes(self):
        print("conversion: CODE, COARSE and FINE read from the pin levels")
        found = model.conversion_result(self.log(8647, 16, 967), 1.8)
        self.assertEqual(found, {"code": 8647, "coarse": 16, "fine": 967})

    def test_bit_order(self):
        found = model.conversion_result(self.log(1, 1, 1), 1.8)
        self.assertEqual(found["code"], 1)
        found = model.conversion_result(self.log(8192, 16, 1024), 1.8)
        self.assertEqual((found["code"], found["coarse"], found["fine"]), (8192, 16, 1024))

    def test_level_in_between_fails(self):
        text = self.log(8647, 16, 967).replace("lv_code0 = 1.801000e+00", "lv_code0 = 9.000000e-01")
        with self.assertRaises(model.BenchError):
            model.conversion_result(text, 1.8)

    def test_missing_bit_fails(self):
        text = "\n".join(line for line in self.log(8647, 16, 967).splitlines() if "lv_fine3" not in line)
        with self.assertRaises(model.BenchError):
            model.conversion_result(text, 1.8)

    def test_wrong_frame_fails(self):
        with self.assertRaises(model.BenchError):
            model.conversion_result(self.log(8647, 16, 967, frame_ns=17875.0), 1.8)

    def test_agreement(self):
        print("conversion: 8 codes apart is 0.0488 % of full scale, in either order")
        self.assertAlmostEqual(model.agreement_percent(8655, 8647), 100 * 8 / 16384)
        self.assertAlmostEqual(model.agreement_percent(8647, 8655), 100 * 8 / 16384)
        with self.assertRaises(model.BenchError):
            model.agreement_percent(16384, 8647)
        with self.assertRaises(model.BenchError):
            model.agreement_percent(8647.5, 8647)


class Logs(unittest.TestCase):
    def test_simulator_error_fails(self):
        with self.assertRaises(model.BenchError):
            model.check_log("Circuit: x\nError: no such vector tsample\n", "deck")

    def test_failed_measure_fails(self):
        with self.assertRaises(model.BenchError):
            model.check_log("meas tran tdone0 when v(done)=0.9 rise=1 failed!\n", "deck")

    def test_garbled_value_fails(self):
        with self.assertRaises(model.BenchError):
            model.read_values("c_seg0_vh_n1p = 2.4e-13x\n", ["c_seg0_vh_n1p"])

    def test_last_value_is_read(self):
        found = model.read_values("x = 1\nx = 2.5e-3\n", ["x"])
        self.assertEqual(found["x"], 2.5e-3)


class Files(unittest.TestCase):
    def test_params_hold_every_name_once(self):
        values = known_network()
        values.update({"temperature_c": 27.0, "vrefp": 1.35, "vrefn": 0.45, "vcm": 0.9, "seed": 3,
                       "offset_v": 1e-4, "trim_step_v": 1.2e-3, "noise_reset_v": 2e-5, "noise_cr2_v": 3e-4,
                       "noise_cr3_v": 3e-4, "noise_reset2_v": 4e-5, "noise_chain_v": 7e-5})
        values.update({name: 2e-5 for name in model.COMPARATOR_PARTS})
        text = model.format_params(values, ["test"])
        names = [line.split()[0] for line in text.splitlines() if not line.startswith("#")]
        self.assertEqual(sorted(names), sorted(set(names)))
        self.assertEqual(len(names), 5 + 2 * 16 + 12)
        self.assertIn("seed                 3", text)
        del values["cr3_n"]
        with self.assertRaises(model.BenchError):
            model.format_params(values, [])

    def test_loop_network(self):
        print("netlist: loop blocks kept, controller and phase generator left out")
        with open(os.path.join(CASES, "model_converter.spice")) as handle:
            text = handle.read()
        lines, used = model.loop_network(text, segment_rails=True, cap_ground="vss_cap")
        joined = "\n".join(lines)
        self.assertIn("xsel1 vdd vss vrefp1 vrefn1 vinp vinn", joined)
        self.assertIn("vss_cap capacitor_network", joined)
        self.assertNotIn("xphase", joined)
        self.assertNotIn("actl", joined)
        self.assertNotIn("cw_sample", joined)
        self.assertIn("cw_n3p n3p vss 15f", joined)
        self.assertIn("rst", used)

    def test_netlist_without_comparator_fails(self):
        with open(os.path.join(CASES, "model_converter.spice")) as handle:
            text = handle.read()
        text = "\n".join(line for line in text.splitlines() if not line.startswith("xcmp"))
        with self.assertRaises(model.BenchError):
            model.loop_network(text)


if __name__ == "__main__":
    unittest.main()
