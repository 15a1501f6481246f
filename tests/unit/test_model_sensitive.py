"""Sensitive-input search and INL yield helpers."""

import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import inl_yield  # noqa: E402
import params  # noqa: E402
import sensitive  # noqa: E402


def flat_values(unit=80e-15):
    values = {name: 0.0 for name in params.NAMES}
    for side in params.SIDES:
        for segment, units in enumerate(inl_yield.SEGMENT_UNITS):
            values["c1_%d_%s" % (segment, side)] = units * unit
    return values


class PickInputs(unittest.TestCase):
    def test_largest_moves_a_step_apart(self):
        inputs = [0.0, 0.01, 0.2, 0.5]
        moves = [5.0, 9.0, 1.0, 7.0]
        self.assertEqual(sensitive.pick_inputs(inputs, moves), [1, 3])

    def test_order_of_the_list_does_not_matter(self):
        inputs = [0.5, 0.2, 0.01, 0.0]
        moves = [7.0, 1.0, 9.0, 5.0]
        self.assertEqual(sorted(inputs[index] for index in sensitive.pick_inputs(inputs, moves)), [0.01, 0.5])

    def test_neighbours_are_skipped(self):
        inputs = [0.0, 0.02, 0.3]
        moves = [9.0, 8.0, 1.0]
        self.assertEqual(sensitive.pick_inputs(inputs, moves), [0, 2])

    def test_too_few_inputs_fail(self):
        with self.assertRaises(sensitive.SensitiveError):
            sensitive.pick_inputs([0.0, 0.01], [3.0, 2.0])

    def test_unequal_lists_fail(self):
        with self.assertRaises(sensitive.SensitiveError):
            sensitive.pick_inputs([0.0, 0.5], [3.0])


class ReadRun(unittest.TestCase):
    def run_folder(self, name, text):
        folder = os.path.join(tempfile.mkdtemp(), name)
        os.makedirs(folder)
        if text is not None:
            with open(os.path.join(folder, "command.log"), "w") as handle:
                handle.write(text)
        return folder

    def test_codes_read(self):
        folder = self.run_folder("ff_100C_1v90_vin_-0.852",
                                 "x\ntransistor code 436 (coarse 1, fine 436)\nmodel code 438 (coarse 1, fine 438)\n")
        self.assertEqual(sensitive.read_run(folder), ("ff_100C_1v90", -0.852, 436, 438))

    def test_missing_code_fails(self):
        folder = self.run_folder("tt_27C_1v80_vin_0.05", "transistor code 436 (coarse 1, fine 436)\n")
        with self.assertRaises(sensitive.SensitiveError):
            sensitive.read_run(folder)

    def test_missing_log_fails(self):
        with self.assertRaises(sensitive.SensitiveError):
            sensitive.read_run(self.run_folder("tt_27C_1v80_vin_0.05", None))

    def test_garbled_folder_name_fails(self):
        with self.assertRaises(sensitive.SensitiveError):
            sensitive.read_run(self.run_folder("tt_27C_1v80", "model code 1 (coarse 1, fine 1)\n"))


class Transfer(unittest.TestCase):
    def test_only_cr2_moves(self):
        values = flat_values()
        values.update(cr2_p=80e-15, cr2_n=82e-15, cr3_p=160e-15)
        changed = sensitive.with_transfer(values, 1.02)
        self.assertAlmostEqual(changed["cr2_p"], 81.6e-15)
        self.assertAlmostEqual(changed["cr2_n"], 83.64e-15)
        self.assertEqual(changed["cr3_p"], 160e-15)


class YieldHelpers(unittest.TestCase):
    def test_kit_sigma_from_the_kit(self):
        sigma = inl_yield.unit_sigma(os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.assertAlmostEqual(sigma, 4.7e-3 / 6.325, delta=1e-6)

    def test_missing_kit_fails(self):
        with self.assertRaises(OSError):
            inl_yield.unit_sigma("/nonexistent/nokit")

    def test_draws_scale_with_sigma(self):
        values = flat_values()
        deviations = []
        for seed in range(40):
            drawn = inl_yield.drawn(values, 1e-3, seed)
            deviations += inl_yield.normalized_deviations(drawn, values, 1e-3)
        spread = math.sqrt(sum(value * value for value in deviations) / len(deviations))
        self.assertAlmostEqual(spread, 1.0, delta=0.1)
        self.assertNotAlmostEqual(spread, 2.0, delta=0.5)

    def test_percentile_in_either_order(self):
        values = [float(value) for value in range(1, 101)]
        self.assertEqual(inl_yield.percentile(values, 0.95), 95.0)
        self.assertEqual(inl_yield.percentile(list(reversed(values)), 0.95), 95.0)
        self.assertEqual(inl_yield.percentile(values, 0.5), 50.0)

    def test_no_values_fail(self):
        with self.assertRaises(inl_yield.YieldError):
            inl_yield.percentile([], 0.5)


if __name__ == "__main__":
    unittest.main()
