"""Trim search tests."""

import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))
import trim_search  # noqa: E402

RESOLUTION_MV = 2 * trim_search.HALF_WINDOW_MV / 2 ** trim_search.STEPS


def linear_offsets(centre, step):
    return [centre - step * (code - trim_search.MIDDLE_CODE) for code in range(trim_search.CODES)]


def comparator(offsets):
    """Fake comparator: high when the level is above the code's own offset."""
    return lambda levels: [level > offset for level, offset in zip(levels, offsets)]


def wave_with_highs(high_codes, vdd=1.8):
    """D high from just after the strobe of each listed code until the next strobe."""
    times, values = [0.0], [0.0]
    for code, read in enumerate(trim_search.read_times_ns()):
        strobe = read - trim_search.READ_NS
        level = vdd if code in high_codes else 0.0
        times += [(strobe + 1) * 1e-9, (strobe + 1.2) * 1e-9]
        values += [values[-1], level]
    times.append(times[-1] + 200e-9)
    values.append(values[-1])
    return times, values


class Search(unittest.TestCase):
    def test_finds_known_offsets(self):
        print("search: offsets on a 1.1 mV line about +3.3 mV")
        truth = linear_offsets(3.3, 1.1)
        found = trim_search.search(comparator(truth))
        for code, (got, want) in enumerate(zip(found, truth)):
            self.assertAlmostEqual(got, want, delta=RESOLUTION_MV / 2 + 1e-9, msg="code %d" % code)

    def test_finds_negative_offsets(self):
        print("search: offsets on a 0.9 mV line about -4.05 mV")
        truth = linear_offsets(-4.05, 0.9)
        found = trim_search.search(comparator(truth))
        self.assertAlmostEqual(found[8], -4.05, delta=RESOLUTION_MV / 2 + 1e-9)
        self.assertAlmostEqual(found[0], -4.05 + 7.2, delta=RESOLUTION_MV / 2 + 1e-9)

    def test_inverted_decisions_do_not_pass(self):
        truth = linear_offsets(3.3, 1.1)
        inverted = lambda levels: [not above for above in comparator(truth)(levels)]
        with self.assertRaises(ValueError):
            trim_search.search(inverted)

    def test_offset_beyond_window_raises(self):
        print("search: mid-code offset of 15 mV, past the window")
        truth = linear_offsets(15.0, 1.5)
        with self.assertRaises(ValueError):
            trim_search.search(comparator(truth))

    def test_one_code_beyond_its_window_raises(self):
        print("search: code 3 alone 9 mV off the line")
        truth = linear_offsets(0.0, 1.25)
        truth[3] -= 9.0
        with self.assertRaises(ValueError):
            trim_search.search(comparator(truth))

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


class Figures(unittest.TestCase):
    def test_best_code_both_orders(self):
        self.assertEqual(trim_search.best_code([0.5, -0.3]), 1)
        self.assertEqual(trim_search.best_code([-0.3, 0.5]), 0)
        self.assertEqual(trim_search.best_code([0.41, -0.4, 0.9]), 1)
        self.assertEqual(trim_search.best_code([-0.41, 0.4, 0.9]), 1)

    def test_ratio_positive_offset(self):
        offsets = linear_offsets(2.0, 1.25)
        self.assertAlmostEqual(trim_search.offset_over_range(offsets), 2.0 / 8.75, places=9)

    def test_ratio_negative_offset(self):
        offsets = linear_offsets(-3.0, 1.25)
        self.assertAlmostEqual(trim_search.offset_over_range(offsets), -3.0 / 10.0, places=9)

    def test_ratio_with_reversed_trim(self):
        offsets = linear_offsets(2.0, -1.25)
        self.assertAlmostEqual(trim_search.offset_over_range(offsets), 2.0 / 10.0, places=9)

    def test_ratio_without_reach_raises(self):
        with self.assertRaises(ValueError):
            trim_search.offset_over_range([1.0] * trim_search.CODES)


class Line(unittest.TestCase):
    def test_line_of_known_offsets(self):
        print("line: intercept and slope of a clean ramp")
        intercept, slope = trim_search.trim_line(linear_offsets(2.0, 1.25))
        self.assertAlmostEqual(slope, -1.25, places=9)
        self.assertAlmostEqual(intercept, 12.0, places=9)

    def test_clean_ramp_has_no_code_off_the_line(self):
        self.assertEqual(trim_search.codes_off_line(linear_offsets(-1.0, 1.25)), [])

    def test_code_off_the_line_either_way(self):
        print("line: code 15 or code 0 displaced by 0.8 step, up and down")
        for code in (0, 15):
            for sign in (1, -1):
                offsets = linear_offsets(0.5, 1.25)
                offsets[code] += sign * 0.8 * 1.25
                self.assertEqual(trim_search.codes_off_line(offsets), [code], msg="%d %d" % (code, sign))

    def test_code_just_inside_half_a_step_stays(self):
        offsets = linear_offsets(0.5, 1.25)
        offsets[7] += 0.3 * 1.25
        self.assertEqual(trim_search.codes_off_line(offsets), [])

    def test_flat_or_short_input_raises(self):
        with self.assertRaises(ValueError):
            trim_search.codes_off_line([1.0] * trim_search.CODES)
        with self.assertRaises(ValueError):
            trim_search.trim_line([1.0, 2.0])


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
        trim_search.save_state(self.folder, {
            "bounds": trim_search.start_bounds(), "step": 0, "steps": trim_search.STEPS,
            "vdd": 1.8, "vrefp": 1.35, "error": None})

    def test_step_updates_state_and_plan(self):
        times, values = wave_with_highs(set(range(9, 16)))
        with open(os.path.join(self.folder, trim_search.WAVE), "w") as handle:
            handle.write("".join("%.6e %.6g\n" % pair for pair in zip(times, values)))
        self.assertEqual(trim_search.step(self.folder), 0)
        state = trim_search.load_state(self.folder)
        self.assertEqual(state["step"], 1)
        start = trim_search.start_bounds()
        middles = trim_search.levels(start)
        expected = [(middle, high) for (low, high), middle in zip(start[:9], middles[:9])]
        expected += [(low, middle) for (low, high), middle in zip(start[9:], middles[9:])]
        self.assertEqual([tuple(pair) for pair in state["bounds"]], expected)
        with open(os.path.join(self.folder, trim_search.PLAN)) as handle:
            plan = handle.read().splitlines()
        self.assertEqual(plan[0], "*ng_script")
        self.assertTrue(plan[1].startswith("alter @vinp[pwl] = [ "))
        self.assertTrue(plan[2].startswith("alter @vinn[pwl] = [ "))

    def test_missing_wave_stops_the_run(self):
        self.assertEqual(trim_search.step(self.folder), 1)
        state = trim_search.load_state(self.folder)
        self.assertTrue(state["error"])
        self.assertEqual(state["step"], 0)
        with open(os.path.join(self.folder, trim_search.PLAN)) as handle:
            self.assertEqual(handle.read().split(), ["*ng_script", "quit"])

    def test_state_round_trip(self):
        with open(os.path.join(self.folder, trim_search.STATE)) as handle:
            self.assertEqual(json.load(handle)["steps"], trim_search.STEPS)


if __name__ == "__main__":
    unittest.main(verbosity=2)
