"""Trim search tests."""

import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))
import trim_search  # noqa: E402

CORNER = {"temp": 100.0, "vdd": 1.9}
TESTER = {"temp": 27.0, "vdd": 1.8}
RESOLUTION_MV = 2 * trim_search.HALF_WINDOW_MV / 2 ** trim_search.STEPS


def linear_offsets(centre, step):
    return [centre - step * (code - trim_search.MIDDLE_CODE) for code in range(trim_search.CODES)]


def comparator(corner, tester=None):
    """Fake comparator: high when the level is above the code's own offset at that temperature."""
    def decide(conditions, codes, levels):
        offsets = corner if tester is None or conditions == CORNER else tester
        return [level > offsets[code] for code, level in zip(codes, levels)]
    return decide


def run_search(corner, tester=None):
    state = trim_search.new_state(CORNER, TESTER if tester else CORNER, 1.35)
    return trim_search.search(state, comparator(corner, tester))


def wave_with_highs(high_codes, vdd=1.8, codes=trim_search.CODES):
    """D high from just after the strobe of each listed code until the next strobe."""
    times, values = [0.0], [0.0]
    for code, read in enumerate(trim_search.read_times_ns(codes)):
        strobe = read - trim_search.READ_NS
        level = vdd if code in high_codes else 0.0
        times += [(strobe + 1) * 1e-9, (strobe + 1.2) * 1e-9]
        values += [values[-1], level]
    times.append(times[-1] + 200e-9)
    values.append(values[-1])
    return times, values


class Search(unittest.TestCase):
    def test_finds_the_best_code_and_its_offset(self):
        print("search: 1.1 mV line about +3.3 mV, best code 11 at +0.0 mV")
        truth = linear_offsets(3.3, 1.1)
        state = run_search(truth)
        result = trim_search.figures(state)
        self.assertEqual(result["best"], 11)
        self.assertAlmostEqual(result["offset_trimmed_mv"], abs(truth[11]), delta=RESOLUTION_MV / 2)
        self.assertEqual(result["held"], 11)

    def test_bisects_a_few_codes_only(self):
        truth = linear_offsets(-4.2, 0.9)
        state = run_search(truth)
        bisected = sorted(trim_search.found(state, "corner"))
        self.assertEqual(bisected, [0, 2, 3, 4, 8, 15])
        self.assertLessEqual(state["rounds"], 2 * trim_search.STEPS)

    def test_range_codes_give_the_ratio(self):
        truth = linear_offsets(2.0, 1.25)
        result = trim_search.figures(run_search(truth))
        self.assertAlmostEqual(result["offset_over_range"], 2.0 / 8.75, delta=0.01)

    def test_tester_code_read_at_the_corner(self):
        print("search: step 1.15 mV at 27 C and 1.34 mV at the corner, +3.0 mV at code 8")
        corner = linear_offsets(3.0, 1.34)
        tester = linear_offsets(3.0, 1.15)
        result = trim_search.figures(run_search(corner, tester))
        self.assertEqual((result["best"], result["held"]), (10, 11))
        self.assertAlmostEqual(result["offset_trimmed_mv"], abs(corner[10]), delta=RESOLUTION_MV / 2)
        self.assertAlmostEqual(result["offset_held_mv"], abs(corner[11]), delta=RESOLUTION_MV / 2)

    def test_tester_code_below_the_corner_best(self):
        print("search: the tester picks code 10, the corner's best is code 9")
        corner = [value - 0.3 for value in linear_offsets(2.0, 1.34)]
        tester = linear_offsets(2.0, 1.1)
        result = trim_search.figures(run_search(corner, tester))
        self.assertEqual((result["best"], result["held"]), (9, 10))
        self.assertAlmostEqual(result["offset_held_mv"], abs(corner[10]), delta=RESOLUTION_MV / 2)

    def test_same_conditions_need_no_second_search(self):
        state = run_search(linear_offsets(1.0, 1.25))
        self.assertEqual(trim_search.found(state, "tester"), {})
        self.assertEqual(trim_search.figures(state)["held"], trim_search.figures(state)["best"])

    def test_code_off_the_line_is_searched_again(self):
        print("search: code 9 alone 3 mV off the line")
        truth = linear_offsets(0.0, 1.25)
        truth[9] -= 3.0
        state = run_search(truth)
        self.assertAlmostEqual(trim_search.found(state, "corner")[9], truth[9], delta=RESOLUTION_MV / 2)

    def test_offset_beyond_window_raises(self):
        print("search: mid-code offset of 15 mV, past the window")
        with self.assertRaises(ValueError):
            run_search(linear_offsets(15.0, 1.5))

    def test_inverted_decisions_do_not_pass(self):
        state = trim_search.new_state(CORNER, CORNER, 1.35)
        truth = linear_offsets(3.3, 1.1)
        inverted = lambda *round_: [not above for above in comparator(truth)(*round_)]
        with self.assertRaises(ValueError):
            trim_search.search(state, inverted)

    def test_windows_follow_the_trim_line(self):
        print("search: windows centred on the nominal trim line")
        bounds = trim_search.start_bounds()
        half = trim_search.HALF_WINDOW_MV
        step = trim_search.STEP_MV
        self.assertEqual(bounds[trim_search.MIDDLE_CODE], (-half, half))
        self.assertAlmostEqual(sum(bounds[0]) / 2, 8 * step, places=9)
        self.assertAlmostEqual(sum(bounds[15]) / 2, -7 * step, places=9)
        self.assertTrue(all(abs(high - low - 2 * half) < 1e-9 for low, high in bounds))

    def test_final_offsets_length_mismatch_raises(self):
        with self.assertRaises(ValueError):
            trim_search.final_offsets([(-1.0, 1.0)] * 3)

    def test_bisect_step_direction(self):
        bounds = trim_search.bisect_step([(-8.0, 8.0), (-8.0, 8.0)], [True, False])
        self.assertEqual(bounds, [(-8.0, 0.0), (0.0, 8.0)])

    def test_bisect_step_length_mismatch_raises(self):
        with self.assertRaises(ValueError):
            trim_search.bisect_step([(-1.0, 1.0)], [True, False])


class CodeChoice(unittest.TestCase):
    def test_best_code_both_orders(self):
        self.assertEqual(trim_search.best_code({4: 0.5, 5: -0.3}), 5)
        self.assertEqual(trim_search.best_code({4: -0.3, 5: 0.5}), 4)
        self.assertEqual(trim_search.best_code({0: 0.41, 1: -0.4, 2: 0.9}), 1)
        self.assertEqual(trim_search.best_code({0: -0.41, 1: 0.4, 2: 0.9}), 1)

    def test_best_code_of_nothing_raises(self):
        with self.assertRaises(ValueError):
            trim_search.best_code({})

    def test_neighbours_of_the_guess_first(self):
        self.assertEqual(trim_search.codes_to_find({0: 9.0, 8: 0.5, 15: -8.0}, 8), [7, 9])
        self.assertEqual(trim_search.codes_to_find({0: 9.0, 8: 4.0, 15: -5.0}, 11), [10, 11, 12])
        self.assertEqual(trim_search.codes_to_find({0: 1.0, 15: -18.0}, 0), [1])

    def test_search_walks_toward_the_smaller_neighbour(self):
        print("codes: best found code at the edge of the found ones, either side")
        self.assertEqual(trim_search.codes_to_find({7: 0.9, 8: 0.2, 9: -0.1}, 8), [10])
        self.assertEqual(trim_search.codes_to_find({7: 0.1, 8: -0.2, 9: -0.9}, 8), [6])
        self.assertEqual(trim_search.codes_to_find({7: 0.9, 8: 0.2, 9: -0.6}, 8), [])

    def test_line_between_and_beyond_found_codes(self):
        known = {0: 10.0, 8: 0.0, 15: -7.0}
        self.assertAlmostEqual(trim_search.line_offset(known, 4), 5.0, places=9)
        self.assertAlmostEqual(trim_search.line_offset(known, 12), -4.0, places=9)
        self.assertAlmostEqual(trim_search.line_offset({3: 1.0, 5: -1.0}, 7), -3.0, places=9)
        self.assertAlmostEqual(trim_search.line_offset({3: 1.0, 5: -1.0}, 0), 4.0, places=9)
        with self.assertRaises(ValueError):
            trim_search.line_offset({3: 1.0}, 4)

    def test_ratio_positive_offset(self):
        offsets = dict(enumerate(linear_offsets(2.0, 1.25)))
        self.assertAlmostEqual(trim_search.offset_over_range(offsets), 2.0 / 8.75, places=9)

    def test_ratio_negative_offset(self):
        offsets = dict(enumerate(linear_offsets(-3.0, 1.25)))
        self.assertAlmostEqual(trim_search.offset_over_range(offsets), -3.0 / 10.0, places=9)

    def test_ratio_with_reversed_trim(self):
        offsets = dict(enumerate(linear_offsets(2.0, -1.25)))
        self.assertAlmostEqual(trim_search.offset_over_range(offsets), 2.0 / 10.0, places=9)

    def test_ratio_without_reach_raises(self):
        with self.assertRaises(ValueError):
            trim_search.offset_over_range(dict.fromkeys(range(trim_search.CODES), 1.0))

    def test_codes_out_of_order_either_way(self):
        print("codes: code 9 above code 8, then code 8 below code 9 by too much")
        self.assertEqual(trim_search.codes_out_of_order({0: 9.0, 8: 0.2, 9: 0.3, 15: -8.0}), [9])
        self.assertEqual(trim_search.codes_out_of_order({7: 1.0, 8: -3.0, 9: -2.0}), [9])
        self.assertEqual(trim_search.codes_out_of_order({0: 9.0, 8: 0.2, 15: -8.0}), [])

    def test_staircase_line_marks_codes_not_bisected(self):
        line = trim_search.staircase_line({0: 9.5, 8: -0.25})
        fields = line.split()
        self.assertEqual(len(fields), trim_search.CODES)
        self.assertEqual((fields[0], fields[8], fields[1]), ("9.500", "-0.250", "nan"))


class Wave(unittest.TestCase):
    def test_decisions_read_after_their_own_strobe(self):
        high = {0, 3, 8, 15}
        times, values = wave_with_highs(high)
        found = trim_search.decisions(times, values, trim_search.read_times_ns(), 1.8)
        self.assertEqual(found, [code in high for code in range(trim_search.CODES)])

    def test_levels_applied_between_strobes(self):
        values = [float(code) for code in range(trim_search.CODES)]
        points = trim_search.staircase(values, trim_search.INPUT_EDGE_NS, keep_flat=True)
        times = [time * 1e-9 for time, _ in points] + [1e-5]
        levels = [value for _, value in points] + [points[-1][1]]
        for code, read in enumerate(trim_search.read_times_ns()):
            strobe = read - trim_search.READ_NS
            previous = strobe - trim_search.PERIOD_NS
            self.assertEqual(trim_search.sample(times, levels, strobe * 1e-9), code)
            if code:
                self.assertEqual(trim_search.sample(times, levels, previous * 1e-9), code - 1)

    def test_strobe_high_at_every_read(self):
        print("wave: strobe edges at 62.5 ns + k x 125 ns")
        points = trim_search.strobe_points(trim_search.CODES, 1.8)
        times = [time * 1e-9 for time, _ in points] + [1e-5]
        levels = [value for _, value in points] + [0.0]
        for code, read in enumerate(trim_search.read_times_ns()):
            strobe = read - trim_search.READ_NS
            self.assertEqual(trim_search.sample(times, levels, (strobe - 1) * 1e-9), 0.0)
            self.assertEqual(trim_search.sample(times, levels, (strobe + 1) * 1e-9), 1.8)
            self.assertEqual(trim_search.sample(times, levels, read * 1e-9), 1.8)
            self.assertEqual(trim_search.sample(times, levels, (strobe + 63) * 1e-9), 0.0)
        self.assertEqual(sum(1 for time, _ in points if time > 0), 4 * trim_search.CODES)

    def test_last_cycle_has_its_own_input_step(self):
        positive, _ = trim_search.input_points([0.0] * trim_search.CODES, 1.35)
        last = (trim_search.CODES - 1) * trim_search.PERIOD_NS + trim_search.HALF_NS + trim_search.SETTLE_NS
        self.assertAlmostEqual(positive[-1][0], last + trim_search.INPUT_EDGE_NS, places=9)
        self.assertTrue(all(value == 1.35 for _, value in positive))

    def test_input_levels_are_differential_millivolts(self):
        positive, negative = trim_search.input_points([4.0] * trim_search.CODES, 1.35)
        self.assertAlmostEqual(positive[0][1] - negative[0][1], 0.004, places=12)
        self.assertAlmostEqual((positive[0][1] + negative[0][1]) / 2, 1.35, places=12)

    def test_parse_wave(self):
        times, values = trim_search.parse_wave(" 0.0 0.1\n 1e-9 1.7\n\n")
        self.assertEqual(times, [0.0, 1e-9])
        self.assertEqual(values, [0.1, 1.7])

    def test_garbled_wave_raises(self):
        for text in ("", "0.0 0.1\n", "0.0 0.1\n1e-9 nan?\n", "0.0\n1e-9 1.7\n"):
            with self.assertRaises(ValueError, msg=repr(text)):
                trim_search.parse_wave(text)

    def test_short_wave_raises(self):
        times, values = wave_with_highs(set())
        cut = len(times) // 2
        with self.assertRaises(ValueError):
            trim_search.decisions(times[:cut], values[:cut], trim_search.read_times_ns(), 1.8)

    def test_undecided_level_raises(self):
        times, values = wave_with_highs({2})
        values = [0.9 if value > 1 else value for value in values]
        with self.assertRaises(ValueError):
            trim_search.decisions(times, values, trim_search.read_times_ns(), 1.8)


class Callback(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.state = trim_search.new_state(CORNER, TESTER, 1.35)
        trim_search.plan_next(self.folder, self.state)

    def write_wave(self, text):
        with open(os.path.join(self.folder, trim_search.WAVE), "w") as handle:
            handle.write(text)

    def plan(self):
        with open(os.path.join(self.folder, trim_search.PLAN)) as handle:
            return handle.read().splitlines()

    def test_first_plan_sets_the_corner_and_runs(self):
        plan = self.plan()
        self.assertEqual(plan[:3], ["*ng_script", "set temp=100", "alter vdd dc=1.9"])
        self.assertTrue(plan[3].startswith("alter @vstrobe[pwl] = [ "))
        self.assertTrue(plan[4].startswith("alter @vinp[pwl] = [ "))
        self.assertTrue(plan[-1].startswith("tran "))
        self.assertEqual(self.state["stage"]["codes"], list(trim_search.RANGE_CODES))

    def test_step_halves_the_intervals(self):
        times, values = wave_with_highs({1, 2}, vdd=1.9, codes=3)
        self.write_wave("".join("%.6e %.6g\n" % pair for pair in zip(times, values)))
        self.assertEqual(trim_search.step(self.folder), 0)
        state = trim_search.load_state(self.folder)
        self.assertEqual(state["stage"]["step"], 1)
        self.assertEqual([tuple(pair) for pair in state["stage"]["bounds"]],
                         [(10.0, 18.0), (-8.0, 0.0), (-16.75, -8.75)])

    def test_trim_bits_follow_the_codes(self):
        codes = [0, 8, 15]
        for bit in range(4):
            points = trim_search.trim_points(codes, bit, 1.8)
            times = [time * 1e-9 for time, _ in points] + [1e-5]
            levels = [value for _, value in points] + [points[-1][1]]
            for code, read in zip(codes, trim_search.read_times_ns(len(codes))):
                strobe = (read - trim_search.READ_NS) * 1e-9
                self.assertEqual(trim_search.sample(times, levels, strobe), 1.8 if (code >> bit) & 1 else 0.0)

    def test_missing_wave_stops_the_run(self):
        self.assertEqual(trim_search.step(self.folder), 1)
        state = trim_search.load_state(self.folder)
        self.assertTrue(state["error"])
        self.assertEqual(state["stage"]["step"], 0)
        self.assertEqual(self.plan(), ["*ng_script", "quit"])

    def test_garbled_wave_stops_the_run(self):
        self.write_wave("0.0 0.1\n1e-9 nan?\n")
        self.assertEqual(trim_search.step(self.folder), 1)
        self.assertIn("not numeric", trim_search.load_state(self.folder)["error"])
        self.assertEqual(self.plan(), ["*ng_script", "quit"])

    def test_finished_search_quits(self):
        state = run_search(linear_offsets(1.0, 1.25), linear_offsets(1.0, 1.1))
        self.assertTrue(state["done"])
        trim_search.plan_next(self.folder, state)
        self.assertEqual(self.plan(), ["*ng_script", "quit"])
        self.assertTrue(trim_search.load_state(self.folder)["done"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
