"""Short tests of model/model_run.py and the deck pieces of scripts/calibrated_bench.py."""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import calibrated_bench  # noqa: E402
import model_run  # noqa: E402


class Blocks(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "blocks.txt"
            path.write_text(text)
            return model_run.read_blocks(path)

    def test_known_values(self):
        blocks = self.read("w9 242.77\nnoise_lsb 0.11\n\noffset_lsb -0.066\n")
        self.assertEqual(blocks, {"w9": 242.77, "noise_lsb": 0.11, "offset_lsb": -0.066})

    def test_garbled_lines_fail(self):
        for text in ("w9\n", "w9 242.77 extra\n", "w9 abc\n"):
            with self.assertRaises(model_run.ModelError):
                self.read(text)


class AppliedNoise(unittest.TestCase):
    def test_known_line(self):
        log = "model: kT/C 0.02 LSB rms\nmodel: comparator noise applied 0.11005 LSB rms over 1850145 decisions\n"
        self.assertEqual(model_run.applied_noise(log), 0.11005)

    def test_each_temperature_in_both_orders(self):
        first = "model: comparator noise applied 0.11005 LSB rms over 1850145 decisions\n"
        second = "model: comparator noise applied at the second temperature 0.12961 LSB rms over 180169 decisions\n"
        for log in (first + second, second + first):
            self.assertEqual(model_run.applied_noise(log), 0.11005)
            self.assertEqual(model_run.applied_noise(log, second=True), 0.12961)

    def test_missing_or_empty_report_fails(self):
        for log in ("", "model: comparator noise applied 0.11 LSB rms over 0 decisions\n",
                    "model: comparator noise applied 0.11 LSB rms over 10 decisions\n" * 2):
            with self.assertRaises(model_run.ModelError):
                model_run.applied_noise(log)
        for log in ("model: comparator noise applied 0.11 LSB rms over 10 decisions\n",
                    "model: comparator noise applied at the second temperature 0.13 LSB rms over 0 decisions\n"):
            with self.assertRaises(model_run.ModelError):
                model_run.applied_noise(log, second=True)

    def test_noise_held_to_its_estimate(self):
        model_run.check_noise(0.104, 0.1)
        model_run.check_noise(0.096, 0.1)
        for applied in (0.106, 0.094, 0.2, 0.05):
            with self.assertRaises(model_run.ModelError):
                model_run.check_noise(applied, 0.1)

    def test_missing_binary_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            original = model_run.BINARY
            model_run.BINARY = pathlib.Path(folder) / "absent"
            try:
                with self.assertRaises(model_run.ModelError):
                    model_run.run_model(folder, 27, 1)
            finally:
                model_run.BINARY = original


class SampledNoise(unittest.TestCase):
    def test_known_line(self):
        log = "model: kT/C 0.02261 LSB rms, comparator noise 0.1100 LSB rms, offset -0.066 LSB\n"
        self.assertEqual(model_run.sampled_noise(log), 0.02261)

    def test_each_temperature_in_both_orders(self):
        first = "model: kT/C 0.02259 LSB rms, comparator noise 0.1100 LSB rms, offset -0.066 LSB\n"
        second = ("model: second temperature 125 C, kT/C 0.02602 LSB rms, comparator noise 0.1298 LSB rms, "
                  "offset -0.039 LSB\n")
        for log in (first + second, second + first):
            self.assertEqual(model_run.sampled_noise(log), 0.02259)
            self.assertEqual(model_run.sampled_noise(log, second=True), 0.02602)

    def test_missing_or_doubled_report_fails(self):
        for log in ("", "model: kT/C 0.02 LSB rms\n" * 2, "model: kT/C x LSB rms\n"):
            with self.assertRaises(model_run.ModelError):
                model_run.sampled_noise(log)
        with self.assertRaises(model_run.ModelError):
            model_run.sampled_noise("model: kT/C 0.02 LSB rms\n", second=True)


class SecondTemperature(unittest.TestCase):
    def test_missing_second_figures_fail(self):
        # the background offset run needs the offset and noise at the other temperature, and stops without them
        for text, missing in (("noise_second_lsb 0.13\natten_second 0.956\n", "offset_second_lsb"),
                              ("offset_second_lsb -0.039\natten_second 0.956\n", "noise_second_lsb"),
                              ("offset_second_lsb -0.039\nnoise_second_lsb 0.13\n", "atten_second")):
            with tempfile.TemporaryDirectory() as folder:
                pathlib.Path(folder, "blocks.txt").write_text("offset_lsb -0.066\nnoise_lsb 0.11\n" + text)
                original = model_run.BINARY
                model_run.BINARY = pathlib.Path(folder) / "blocks.txt"
                try:
                    with self.assertRaisesRegex(model_run.ModelError, missing):
                        model_run.run_model(folder, 27, 1, second_temperature=125)
                finally:
                    model_run.BINARY = original


class CalibrationFlag(unittest.TestCase):
    def test_both_values(self):
        self.assertEqual(model_run.calibration_failed("model: cal_fail 1 after the power-up calibration\n"), 1)
        self.assertEqual(model_run.calibration_failed("model: cal_fail 0 after the power-up calibration\n"), 0)

    def test_missing_report_fails(self):
        with self.assertRaises(model_run.ModelError):
            model_run.calibration_failed("model: cal_fail x after the power-up calibration\n")


class CalibratedDeck(unittest.TestCase):
    def test_cell_includes_are_dropped(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "deck.sp"
            path.write_text("* title\n.include ../spice/sar_core.spice\n.INCLUDE sar_cdac.spice\nr1 a 0 1k\n")
            self.assertEqual(calibrated_bench.without_includes(path), "* title\nr1 a 0 1k\n")

    def test_levels_are_the_saved_run_levels(self):
        volts = calibrated_bench.level_volts()
        self.assertEqual(len(volts), 16)
        # the first level is code 24, -488 LSB of 2.34375 mV
        self.assertAlmostEqual(volts[0], -488 * 2.4 / 1024, places=6)
        self.assertLess(volts[0], volts[-1])


if __name__ == "__main__":
    unittest.main()
