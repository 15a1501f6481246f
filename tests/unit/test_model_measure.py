"""Model measurement tests."""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import measure  # noqa: E402
import run  # noqa: E402


class Line(unittest.TestCase):
    def test_known_line(self):
        print("line: slope 2.5 and intercept -3 from exact points")
        x = [0.1 * index for index in range(11)]
        slope, intercept = measure.best_fit_line(x, [2.5 * value - 3 for value in x])
        self.assertAlmostEqual(slope, 2.5, places=12)
        self.assertAlmostEqual(intercept, -3.0, places=12)

    def test_too_few_or_flat(self):
        print("line: one point, unequal lengths and a flat x must fail")
        with self.assertRaises(measure.MeasureError):
            measure.best_fit_line([1.0], [2.0])
        with self.assertRaises(measure.MeasureError):
            measure.best_fit_line([1.0, 2.0], [2.0])
        with self.assertRaises(measure.MeasureError):
            measure.best_fit_line([1.0, 1.0], [2.0, 3.0])


class Inl(unittest.TestCase):
    def test_bump_in_lsb12(self):
        print("inl: ideal codes with one code 8 high peak near 2 LSBs at 12 bits")
        vin = [-0.8 + 1.6 * index / 400 for index in range(401)]
        codes = [round(measure.ideal_code(value)) for value in vin]
        codes[200] += 8
        error = measure.inl_lsb12(vin, codes)
        self.assertAlmostEqual(error[200], 2.0, delta=0.15)
        self.assertAlmostEqual(measure.peak(error), error[200], places=12)
        self.assertGreater(error[200], 0)

    def test_gain_and_offset_removed(self):
        print("inl: a gain and offset error alone leaves no INL")
        vin = [-0.8 + 1.6 * index / 100 for index in range(101)]
        codes = [measure.ideal_quantizer(value) + 0.02 * measure.ideal_code(value) + 37 for value in vin]
        self.assertLess(measure.peak(measure.inl_lsb12(vin, codes)), 1e-9)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.inl_lsb12([0.1, 0.2, 0.3], [8000, 8001])


class Quantizer(unittest.TestCase):
    def test_rounds_half_up_and_saturates(self):
        print("quantizer: rounds half up, as the decimator does, and saturates at both ends")
        code_v = measure.CODE_V
        self.assertEqual(measure.ideal_quantizer(0.0), 8192)
        self.assertEqual(measure.ideal_quantizer(0.49 * code_v), 8192)
        self.assertEqual(measure.ideal_quantizer(0.51 * code_v), 8193)
        self.assertEqual(measure.ideal_quantizer(-0.51 * code_v), 8191)
        self.assertEqual(measure.ideal_quantizer(-1.0), 0)
        self.assertEqual(measure.ideal_quantizer(1.0), 16383)

    def test_ramp_sees_every_code_once(self):
        print("ramp: 16384 points land on every 14-bit code once, at places the seed sets")
        inputs = run.ramp_inputs(16384, 1)
        self.assertEqual([measure.ideal_quantizer(value) for value in inputs], list(range(16384)))
        self.assertEqual(inputs, run.ramp_inputs(16384, 1))
        other = run.ramp_inputs(16384, 2)
        self.assertNotEqual(inputs, other)
        self.assertEqual([measure.ideal_quantizer(value) for value in other], list(range(16384)))
        # Places within a code spread over the whole code
        places = [measure.ideal_code(value) - code + 0.5 for code, value in enumerate(inputs)]
        self.assertLess(min(places), 0.01)
        self.assertGreater(max(places), 0.99)

    def test_ideal_quantizer_reads_no_inl(self):
        print("inl: an ideal 14-bit quantizer on the random ramp reads below 0.01 LSB")
        inputs = run.ramp_inputs(16384, 3)
        codes = [measure.ideal_quantizer(value) for value in inputs]
        self.assertLess(measure.peak(measure.inl_lsb12(inputs, codes)), 0.01)

    def test_half_code_shift_shows(self):
        print("inl: a quantizer that truncates in place of rounding reads about a quarter LSB")
        inputs = run.ramp_inputs(16384, 3)
        codes = [min(max(math.floor(measure.ideal_code(value)), 0), 16383) for value in inputs]
        self.assertAlmostEqual(measure.peak(measure.inl_lsb12(inputs, codes)), 0.125, delta=0.01)

    def test_difference_peak(self):
        print("inl: difference of two curves, in both orders")
        self.assertAlmostEqual(measure.difference_peak([0.1, 0.5, -0.2], [0.0, -0.1, -0.2]), 0.6)
        self.assertAlmostEqual(measure.difference_peak([0.0, -0.1, -0.2], [0.1, 0.5, -0.2]), 0.6)
        with self.assertRaises(measure.MeasureError):
            measure.difference_peak([0.1], [0.1, 0.2])

    def test_smoothed_difference_keeps_a_step(self):
        print("inl: a level step survives the window, code-to-code jitter does not")
        jitter = [0.25 if index % 2 else -0.25 for index in range(400)]
        shifted = [-value for value in jitter]
        self.assertLess(measure.smoothed_difference_peak(jitter, shifted, 8), 1e-9)
        stepped = [value + (0.3 if index >= 200 else 0.0) for index, value in enumerate(shifted)]
        self.assertAlmostEqual(measure.smoothed_difference_peak(stepped, shifted, 8), 0.3)
        self.assertAlmostEqual(measure.smoothed_difference_peak(shifted, stepped, 8), 0.3)

    def test_smoothed_difference_rejects_bad_window(self):
        with self.assertRaises(measure.MeasureError):
            measure.smoothed_difference_peak([0.1, 0.2], [0.1, 0.2], 3)
        with self.assertRaises(measure.MeasureError):
            measure.smoothed_difference_peak([0.1, 0.2], [0.1], 1)

    def test_empty_peak(self):
        with self.assertRaises(measure.MeasureError):
            measure.peak([])


class Noise(unittest.TestCase):
    def test_known_rms(self):
        print("noise: codes +-1 about a mean give one code rms, 109.86 uV")
        codes = [8000 + (1 if index % 2 else -1) for index in range(1000)]
        expected = (1000 / 999) ** 0.5 * 1.8 / 16384
        self.assertAlmostEqual(measure.rms_noise_v(codes), expected, places=12)

    def test_needs_two(self):
        with self.assertRaises(measure.MeasureError):
            measure.rms_noise_v([8000])

    def test_worst_both_orders(self):
        print("noise: the worst of two inputs in both orders")
        self.assertEqual(measure.worst({0.05: 90e-6, -0.3141: 120e-6}), (-0.3141, 120e-6))
        self.assertEqual(measure.worst({0.05: 120e-6, -0.3141: 90e-6}), (0.05, 120e-6))
        with self.assertRaises(measure.MeasureError):
            measure.worst({})


class Trim(unittest.TestCase):
    def test_pick_nearest(self):
        print("trim: the code nearest FINE 512, above and below")
        results = {trim: 512 + 9.0 * (trim - 10) + 2 for trim in range(16)}
        self.assertEqual(measure.pick_trim(results), 10)
        results = {trim: 512 - 9.0 * (trim - 5) - 3 for trim in range(16)}
        self.assertEqual(measure.pick_trim(results), 5)

    def test_tie_goes_low(self):
        self.assertEqual(measure.pick_trim({7: 515.0, 6: 509.0}), 6)
        self.assertEqual(measure.pick_trim({6: 509.0, 7: 515.0}), 6)

    def test_empty(self):
        with self.assertRaises(measure.MeasureError):
            measure.pick_trim({})

    def test_residual_sign(self):
        print("trim: a higher TRIM lowers the threshold")
        self.assertAlmostEqual(measure.residual_offset_v(5e-3, 1.25e-3, 12), 0.0)
        self.assertAlmostEqual(measure.residual_offset_v(5e-3, 1.25e-3, 4), 10e-3)
        self.assertEqual(measure.best_trim(5e-3, 1.25e-3), 12)
        self.assertEqual(measure.best_trim(-3.6e-3, 1.25e-3), 5)



class SharedPart(unittest.TestCase):
    def test_known_parts(self):
        print("shared part: 5 left of a total of 13 over parts of 3 and 11")
        self.assertAlmostEqual(measure.shared_part(13.0, [3.0, 11.0]), math.sqrt(169 - 9 - 121))
        self.assertAlmostEqual(measure.held_variance([3.0, -2.0]), 5.0)

    def test_parts_over_the_total_give_a_negative_part(self):
        self.assertAlmostEqual(measure.shared_part(5.0, [4.0, 4.0]), -math.sqrt(7.0))
        self.assertAlmostEqual(measure.shared_part(5.0, [-4.0, -4.0]), 5.0)


if __name__ == "__main__":
    unittest.main()
