"""Model parameter file tests."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
import design_params  # noqa: E402
import params  # noqa: E402
import rom  # noqa: E402
import run  # noqa: E402


def good_text():
    return params.format_values(design_params.estimate(), ["test"])


class Reader(unittest.TestCase):
    def test_round_trip(self):
        print("params: a written file reads back the same values")
        values = design_params.estimate(mismatch_seed=3)
        self.assertEqual(params.parse(params.format_values(values)), {name: float("%.9g" % values[name])
                                                                      if name != "seed" else values[name]
                                                                      for name in params.NAMES})

    def test_comments_and_blank_lines(self):
        text = "# heading\n\n" + good_text().replace("vcm ", "vcm   # comment\nvcm ", 0)
        self.assertEqual(len(params.parse(text)), len(params.NAMES))

    def test_missing_line(self):
        print("params: a missing line fails")
        text = "\n".join(line for line in good_text().splitlines() if not line.startswith("cr3_n"))
        with self.assertRaisesRegex(params.ParamsError, "missing cr3_n"):
            params.parse(text)

    def test_garbled_lines(self):
        print("params: garbled, repeated and unknown lines fail")
        for bad in ("c2_p 1.2e-12 extra", "c2_p", "c2_p 1.2x-12", "c2_q 1e-12", "c2_p nan"):
            text = good_text() + bad + "\n"
            with self.assertRaises(params.ParamsError, msg=bad):
                params.parse(text)

    def test_noise_selection(self):
        values = design_params.estimate()
        cr_only = params.with_noise(values, ("cr",))
        self.assertEqual(cr_only["noise_reset_v"], 0.0)
        self.assertEqual(cr_only["noise_comparator_v"], 0.0)
        self.assertEqual(cr_only["noise_comparator_frame_v"], 0.0)
        self.assertEqual(cr_only["noise_chain_v"], 0.0)
        self.assertEqual(cr_only["noise_reset2_v"], 0.0)
        self.assertEqual(cr_only["noise_cr2_v"], values["noise_cr2_v"])
        self.assertGreater(cr_only["noise_cr3_v"], 0.0)
        with self.assertRaises(params.ParamsError):
            params.with_noise(values, ("flicker",))

    def test_one_source_off(self):
        print("params: one source off leaves every other figure as it was")
        values = design_params.estimate()
        for source in params.SOURCES:
            off = params.without(values, source)
            for name in params.NOISE_NAMES:
                want = 0.0 if name in params.SOURCES[source] else values[name]
                self.assertEqual(off[name], want, "%s without %s" % (name, source))
        self.assertEqual(sum(len(names) for names in params.SOURCES.values()), len(set(params.NOISE_NAMES)))

    def test_bad_noise_figures(self):
        print("params: a negative noise figure fails")
        values = design_params.estimate()
        for name, value in (("noise_comparator_1mhz_v", -1e-6), ("noise_chain_v", -1e-9)):
            changed = dict(values)
            changed[name] = value
            with self.assertRaises(params.ParamsError, msg=name):
                params.parse(params.format_values(changed))


class ModelReader(unittest.TestCase):
    """The model's own reader, run in Icarus."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="eurza_params_test_")
        cls.binary = run.build(cls.folder, "icarus")

    def convert(self, text):
        path = os.path.join(self.folder, "test.params")
        with open(path, "w") as handle:
            handle.write(text)
        return run.simulate(self.binary, path, [0.05], self.folder, label="params_test")

    def test_good_file_converts(self):
        print("model reader: a good file converts 0.05 V into window 16")
        result, = self.convert(good_text())
        self.assertEqual(result.coarse, 16)

    def test_missing_line_fails(self):
        print("model reader: a missing line stops the model")
        text = "\n".join(line for line in good_text().splitlines() if not line.startswith("c1_4_p"))
        with self.assertRaisesRegex(run.RunError, "48 of the 49"):
            self.model_only(text)

    def test_garbled_line_fails(self):
        print("model reader: a garbled line stops the model")
        with self.assertRaisesRegex(run.RunError, "not `name value`"):
            self.model_only(good_text().replace("c2_p ", "c2_p 1e-12 ", 1))
        with self.assertRaisesRegex(run.RunError, "not `name value`"):
            self.model_only(good_text().replace("vcm ", "vcm 0.9x #", 1))

    def test_no_plusarg_fails(self):
        print("model reader: no +params stops the model")
        result = subprocess.run(self.binary, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                cwd=self.folder)
        self.assertIn("no +params=FILE given", result.stdout)

    def model_only(self, text):
        # The Python reader would refuse these files first, so write them directly
        path = os.path.join(self.folder, "bad.params")
        with open(path, "w") as handle:
            handle.write(text)
        inputs = os.path.join(self.folder, "bad.inputs")
        with open(inputs, "w") as handle:
            handle.write("0.05\n")
        command = self.binary + ["+params=" + path, "+inputs=" + inputs, "+out=" + os.path.join(self.folder, "bad.out")]
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                cwd=self.folder)
        if "eurza_model_tb: finished" in result.stdout:
            return result
        raise run.RunError(result.stdout)


class Weights(unittest.TestCase):
    def test_round_trip_and_arithmetic(self):
        print("rom: a written package reads back, and FINE rounds as the controller does")
        weights = rom.Rom([576 - 3 * index for index in range(128)], 8192, -100)
        again = rom.parse(rom.format_package(weights, "a test"))
        self.assertEqual(again.weights, weights.weights)
        self.assertEqual(again.base_two_steps, -100)
        bits = [0] * 128
        bits[0] = bits[5] = 1
        # (8192 + 576 + 561 + 32) >> 6 = 146.26 -> 146
        self.assertEqual(again.fine(bits, True), 146)
        # (-100 + 1137 + 32) >> 6 = 16.7 -> 16
        self.assertEqual(again.fine(bits, False), 16)
        self.assertEqual(again.fine([0] * 128, False), -2)
        self.assertEqual(again.code(0, [0] * 128, False), 0)
        self.assertEqual(again.code(17, bits, True), 16 * 512 + 146)

    def test_garbled_package(self):
        text = rom.format_package(rom.Rom([1] * 128, 0, 0), "a test")
        with self.assertRaises(rom.RomError):
            rom.parse(text.replace("20'sd1, ", "", 1))
        with self.assertRaises(rom.RomError):
            rom.parse(text.replace("BASE_TWO_STEPS", "BASE_THREE_STEPS"))
        with self.assertRaises(rom.RomError):
            rom.Rom([1 << 19] + [0] * 127, 0, 0)


if __name__ == "__main__":
    unittest.main()
