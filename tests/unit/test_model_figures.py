"""Short tests of model/model_figures.py."""

import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import model_figures  # noqa: E402

COUNT = 4096
CYCLES = 1847


def sine(amplitude, noise_rms=0.0, quantize=False):
    time = numpy.arange(COUNT)
    values = 512 + amplitude * numpy.sin(2 * numpy.pi * CYCLES * time / COUNT + 0.3)
    if noise_rms:
        noise = numpy.random.default_rng(5).standard_normal(COUNT)
        values = values + noise_rms * noise / noise.std()
    return numpy.floor(values + 0.5) if quantize else values


class Enob(unittest.TestCase):
    def test_ideal_ten_bit_quantizer(self):
        # 6.02 N + 1.76 dB at full scale, less the 0.5 dB back-off
        amplitude = 512 * 10 ** (-0.5 / 20)
        self.assertAlmostEqual(model_figures.enob(sine(amplitude, quantize=True), CYCLES), 10 - 0.5 / 6.02, delta=0.05)

    def test_known_noise(self):
        # SINAD = A^2 / 2 over the noise power, exactly, for noise of rms 1
        amplitude = 400.0
        expected = (10 * math.log10(amplitude ** 2 / 2) - 1.76) / 6.02
        self.assertAlmostEqual(model_figures.enob(sine(amplitude, noise_rms=1.0), CYCLES), expected, delta=0.01)

    def test_half_amplitude_loses_one_bit(self):
        full = model_figures.enob(sine(400.0, noise_rms=1.0), CYCLES)
        half = model_figures.enob(sine(200.0, noise_rms=1.0), CYCLES)
        self.assertAlmostEqual(full - half, 1.0, delta=0.01)

    def test_wrong_bin_reads_no_signal(self):
        self.assertLess(model_figures.enob(sine(400.0, noise_rms=1.0), CYCLES - 1), 0)

    def test_short_record_fails(self):
        with self.assertRaises(model_figures.FigureError):
            model_figures.enob([1.0, 2.0, 3.0], 1)


def trajectory(settle, final=(10.0, 20.0), pairs=20000):
    """Each weight 2 LSB off until its own settling pair, then at its final value."""
    rows = []
    for pair in range(pairs):
        rows.append([pair] + [value + (2.0 if pair < at else 0.0) for value, at in zip(final, settle)])
    return rows


class Convergence(unittest.TestCase):
    def test_known_settling_pair(self):
        # the last row outside 0.25 LSB is pair 6,999, so the weights hold from 7,000 on
        self.assertEqual(model_figures.converge_pairs(trajectory((7000, 3000))), 7000)

    def test_latest_weight_in_both_orders(self):
        self.assertEqual(model_figures.converge_pairs(trajectory((3000, 9000))), 9000)
        self.assertEqual(model_figures.converge_pairs(trajectory((9000, 3000))), 9000)

    def test_small_wander_is_converged(self):
        rows = trajectory((0, 0))
        for row in rows:
            row[1] += 0.2 * math.sin(row[0] / 50.0)
        self.assertEqual(model_figures.converge_pairs(rows), 0)

    def test_skipped_pair_fails(self):
        rows = trajectory((100, 100))
        del rows[500]
        with self.assertRaises(model_figures.FigureError):
            model_figures.converge_pairs(rows)

    def test_record_shorter_than_window_fails(self):
        with self.assertRaises(model_figures.FigureError):
            model_figures.converge_pairs(trajectory((10, 10), pairs=4000))


ARRAY = {k: w for k, w in enumerate([1.0, 1.5, 3.0, 4.5, 9.0, 18.0, 36.0, 67.5, 129.0, 242.5])}


class LearnError(unittest.TestCase):
    def learned(self, changes):
        values = {k: round(w * 1024) for k, w in ARRAY.items()}
        for k, lsb in changes.items():
            values[k] += round(lsb * 1024)
        return values

    def test_known_error(self):
        self.assertAlmostEqual(model_figures.learn_error(self.learned({6: 0.3}), ARRAY), 0.3, places=3)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(model_figures.learn_error(self.learned({4: -0.2, 8: 0.5}), ARRAY), 0.5, places=3)
        self.assertAlmostEqual(model_figures.learn_error(self.learned({4: -0.5, 8: 0.2}), ARRAY), 0.5, places=3)

    def test_array_scaled_to_512(self):
        doubled = {k: 2 * w for k, w in ARRAY.items()}
        self.assertAlmostEqual(model_figures.learn_error(self.learned({5: 0.1}), doubled), 0.1, places=3)

    def test_design_weights_are_not_judged(self):
        self.assertAlmostEqual(model_figures.learn_error(self.learned({1: 3.0, 7: 0.1}), ARRAY), 0.1, places=3)

    def test_missing_weight_fails(self):
        learned = self.learned({})
        del learned[9]
        with self.assertRaises(model_figures.FigureError):
            model_figures.learn_error(learned, ARRAY)


# ARRAY sums to 512, so its weights are their own targets
TARGETS = [ARRAY[k] for k in range(3, 10)]


def background(settle, pairs=20480, off=2.0, weights=TARGETS):
    """Weight j is `off` LSB away until its own settling count, then on its target."""
    return [[count] + [value + (off if count < at else 0.0) for value, at in zip(weights, settle)]
            for count in range(1, pairs + 1)]


class BackgroundConvergence(unittest.TestCase):
    def settle(self, **at):
        return [at.get(f"w{k}", 0) for k in range(3, 10)]

    def test_known_settling_count(self):
        rows = background(self.settle(w5=6000))
        self.assertEqual(model_figures.background_converge_pairs(rows, ARRAY, 20480), 6000)

    def test_latest_weight_in_both_orders(self):
        for settle in (self.settle(w3=2000, w9=9000), self.settle(w3=9000, w9=2000)):
            self.assertEqual(model_figures.background_converge_pairs(background(settle), ARRAY, 20480), 9000)

    def test_tolerance_is_against_the_array_not_the_end(self):
        # a weight that stays put 0.3 LSB off its target never converges, and 0.2 LSB off always has
        for shift, expected in ((0.3, 20481), (0.2, 1), (-0.3, 20481)):
            rows = background(self.settle())
            for row in rows:
                row[5] += shift
            self.assertEqual(model_figures.background_converge_pairs(rows, ARRAY, 20480), expected)

    def test_array_scaled_to_512(self):
        doubled = {k: 2 * w for k, w in ARRAY.items()}
        self.assertEqual(model_figures.background_converge_pairs(background(self.settle(w4=700)), doubled, 20480), 700)

    def test_unconverged_or_short_record_fails_the_row(self):
        self.assertEqual(model_figures.background_converge_pairs(background(self.settle(w8=30000)), ARRAY, 20480), 20481)
        self.assertEqual(model_figures.background_converge_pairs(background(self.settle(), pairs=900), ARRAY, 20480),
                         20481)
        self.assertEqual(model_figures.background_converge_pairs([], ARRAY, 20480), 20481)

    def test_skipped_count_or_garbled_rows_fail(self):
        rows = background(self.settle(w5=10))
        del rows[300]
        with self.assertRaises(model_figures.FigureError):
            model_figures.background_converge_pairs(rows, ARRAY, 20480)
        with self.assertRaises(model_figures.FigureError):
            model_figures.background_converge_pairs([row[:5] for row in background(self.settle())], ARRAY, 20480)
        array = dict(ARRAY)
        del array[0]
        with self.assertRaises(model_figures.FigureError):
            model_figures.background_converge_pairs(background(self.settle()), array, 20480)


LSB = 2.4 / 1024


def transfer(gain, offset, steps, levels=512):
    """Codes of a rounding converter with a relative gain error and an offset in input LSB."""
    volts = numpy.linspace(-0.95, 0.95, levels) * 1.2
    codes = numpy.floor(steps * ((1 + gain) * volts / LSB + offset + 512) + 0.5)
    return volts, codes


class TransferErrors(unittest.TestCase):
    def test_ideal_converter(self):
        for steps in (1, 4):
            offset, gain = model_figures.transfer_errors(*transfer(0.0, 0.0, steps), steps)
            self.assertAlmostEqual(offset, 0.0, delta=0.05)
            self.assertAlmostEqual(gain, 0.0, delta=0.1)

    def test_known_gain_in_each_format(self):
        # +0.1 % of full scale is 1.024 LSB of the 10-bit code and 4.096 fine LSB
        offset, gain = model_figures.transfer_errors(*transfer(0.001, 0.0, 1), 1)
        self.assertAlmostEqual(gain, 1.024, delta=0.1)
        offset, gain = model_figures.transfer_errors(*transfer(0.001, 0.0, 4), 4)
        self.assertAlmostEqual(gain, 4.096, delta=0.1)
        offset, gain = model_figures.transfer_errors(*transfer(-0.002, 0.0, 1), 1)
        self.assertAlmostEqual(gain, -2.048, delta=0.1)

    def test_known_offset_and_sign(self):
        offset, gain = model_figures.transfer_errors(*transfer(0.0, 0.5, 1), 1)
        self.assertAlmostEqual(offset, 0.5, delta=0.05)
        offset, gain = model_figures.transfer_errors(*transfer(0.0, -0.5, 4), 4)
        self.assertAlmostEqual(offset, -2.0, delta=0.05)
        self.assertAlmostEqual(gain, 0.0, delta=0.1)

    def test_garbled_input_fails(self):
        volts, codes = transfer(0.0, 0.0, 1)
        for arguments in ((volts[:2], codes[:2]), (volts, codes[:-1]), (numpy.zeros(5), numpy.arange(5))):
            with self.assertRaises(model_figures.FigureError):
                model_figures.transfer_errors(*arguments, 1)


def offset_record(switch, updates, zeros):
    return {"switch": [switch], "update": list(updates), "zero": list(zeros)}


def offset_text(record):
    return "".join(f"{label} {value}\n" for label, values in record.items() for value in values)


class OffsetErrors(unittest.TestCase):
    def test_known_errors(self):
        # register at 200 +/- 100, conversions at 0 and 1,024 in equal numbers, switch at 2 LSB
        record = offset_record(2048, [100, 300] * 128, [0, 1024] * 2048)
        error, jitter, error_off = model_figures.offset_errors(record)
        self.assertAlmostEqual(error, 312 / 1024, places=9)
        self.assertAlmostEqual(jitter, 100 / 1024, places=9)
        self.assertAlmostEqual(error_off, 1.5, places=9)

    def test_register_above_and_below_the_target(self):
        for updates, zeros in (([700] * 256, [500] * 4096), ([500] * 256, [700] * 4096)):
            error, jitter, error_off = model_figures.offset_errors(offset_record(600, updates, zeros))
            self.assertAlmostEqual(error, 200 / 1024, places=9)
            self.assertEqual(jitter, 0.0)
            self.assertAlmostEqual(error_off, 100 / 1024, places=9)

    def test_negative_values(self):
        record = offset_record(-3072, [-1024] * 256, [-2048, -1024] * 2048)
        error, jitter, error_off = model_figures.offset_errors(record)
        self.assertAlmostEqual(error, 0.5, places=9)
        self.assertAlmostEqual(error_off, 1.5, places=9)

    def test_short_or_long_record_fails(self):
        for record in (offset_record(0, [0] * 255, [0] * 4096), offset_record(0, [0] * 256, [0] * 4097),
                       {"switch": [0, 0], "update": [0] * 256, "zero": [0] * 4096},
                       {"update": [0] * 256, "zero": [0] * 4096}):
            with self.assertRaises(model_figures.FigureError):
                model_figures.offset_errors(record)

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "background_offset.txt"
            path.write_text(text)
            return model_figures.read_offset_record(path)

    def test_record_read(self):
        record = self.read("switch -12\nupdate 3\n\nupdate -4\nzero 5\n")
        self.assertEqual(record, {"switch": [-12], "update": [3, -4], "zero": [5], "stopped": []})
        self.assertEqual(self.read("switch 0\nstopped 1\n")["stopped"], [1])

    def test_garbled_record_fails(self):
        for text in ("", "switch 1.5\n", "switch\n", "switch 1 2\n", "offset 3\n", "update x\n"):
            with self.assertRaises(model_figures.FigureError):
                self.read(text)
        with self.assertRaises(model_figures.FigureError):
            model_figures.read_offset_record("/nonexistent/background_offset.txt")


DESIGN = [0.99, 1.5, 3.0, 4.5, 8.99, 17.98, 35.97, 67.44, 128.88, 242.77]


class MarginsAndSettling(unittest.TestCase):
    def test_design_margins(self):
        # the array's table: q_1 = 0.48, q_3 = 1.98, q_7 = 6.47, q_9 = 27.45 LSB
        margin = model_figures.margins(DESIGN)
        for k, expected in ((1, 0.48), (3, 1.98), (7, 6.47), (9, 27.45)):
            self.assertAlmostEqual(margin[k], expected, delta=0.02)

    def test_heavy_capacitor_turns_its_margin_negative(self):
        weights = list(DESIGN)
        weights[9] += 40.0
        self.assertLess(min(model_figures.margins(weights).values()), 0)

    def test_known_ratio(self):
        # u_8 = 1.0 LSB against q_7 / 2 = 3.235 LSB
        unsettled = [0.0] * 10
        unsettled[8] = 1.0
        self.assertAlmostEqual(model_figures.settle_ratio(DESIGN, unsettled), 1.0 / 3.235, delta=0.005)

    def test_worst_in_both_orders_and_signs(self):
        first = [0.0] * 10
        first[3], first[9] = 0.5, -1.0
        second = [0.0] * 10
        second[3], second[9] = -0.5, 1.0
        # u_3 over q_2 / 2 = 0.24 is the worse of the two
        for unsettled in (first, second):
            self.assertAlmostEqual(model_figures.settle_ratio(DESIGN, unsettled), 0.5 / 0.24, delta=0.02)

    def test_capacitor_one_is_left_out(self):
        unsettled = [0.0] * 10
        unsettled[1] = 5.0
        self.assertEqual(model_figures.settle_ratio(DESIGN, unsettled), 0.0)

    def test_short_lists_fail(self):
        with self.assertRaises(model_figures.FigureError):
            model_figures.margins(DESIGN[:9])
        with self.assertRaises(model_figures.FigureError):
            model_figures.settle_ratio(DESIGN, [0.0] * 9)


class CommandLine(unittest.TestCase):
    def run_on(self, files, offset=False):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in files.items():
                pathlib.Path(folder, name).write_text(text)
            return subprocess.run([sys.executable, str(ROOT / "model/model_figures.py"), "--cycles", str(CYCLES),
                                   "--background-pairs", "20480"] + ["--background-offset"] * offset + [folder],
                                  capture_output=True, text=True)

    def good_files(self):
        codes = sine(480.0, quantize=True)
        fine = numpy.floor(4 * sine(480.0) + 0.5)
        volts, ten_bit = transfer(0.0, 0.0, 1)
        volts, fine_codes = transfer(0.0, 0.0, 4)
        weights = " ".join(str(round(ARRAY[k] * 1024)) for k in range(3, 10))
        return {
            "sine.txt": "".join(f"{int(code)} {code + 0.1:.4f}\n" for code in codes),
            "sine_fine.txt": "".join(f"{int(code)}\n" for code in fine),
            "dc.txt": "".join(f"{v:.7f} {int(a)} {int(b)}\n" for v, a, b in zip(volts, ten_bit, fine_codes)),
            "learned.txt": "".join(f"{k} {round(w * 1024)}\n" for k, w in ARRAY.items()),
            "array.txt": "".join(f"{k} {w}\n" for k, w in ARRAY.items()),
            "trajectory.txt": "".join(f"{pair} {weights}\n" for pair in range(5000)),
            "background_trajectory.txt": "".join(f"{pair} {weights}\n" for pair in range(1, 20481)),
            "background_sine.txt": "".join(f"{int(code)}\n" for code in codes),
        }

    def test_figures_printed(self):
        done = self.run_on(self.good_files())
        self.assertEqual(done.returncode, 0, done.stderr)
        for name in ("enob_bits", "enob_sum_bits", "enob_fine_bits", "offset_error_lsb", "gain_error_lsb",
                     "offset_error_fine_lsb", "gain_error_fine_lsb", "learn_error_lsb", "converge_pairs",
                     "background_converge_pairs", "background_enob_bits"):
            self.assertIn(f"{name} = ", done.stdout)
        self.assertNotIn("background_offset", done.stdout)
        self.assertIn("background_converge_pairs = 1\n", done.stdout)

    def test_background_offset_when_asked(self):
        files = self.good_files()
        files["background_offset.txt"] = offset_text(offset_record(-1688, [-2560, -2528] * 128, [-2048] * 4096))
        done = self.run_on(files, offset=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("background_offset_error_lsb = 0.4844\n", done.stdout)
        self.assertIn("background_offset_jitter_lsb = 0.0156\n", done.stdout)
        self.assertIn("background_offset_off_error_lsb = 0.3516\n", done.stdout)

    def test_background_offset_cut_short_fails(self):
        # a background that stalls after the switch records fewer updates
        files = self.good_files()
        files["background_offset.txt"] = offset_text(offset_record(0, [0] * 100, [0] * 4096))
        done = self.run_on(files, offset=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("background_offset_error_lsb", done.stdout)

    def test_background_offset_stopped_prints_no_figure(self):
        # a range check that stopped the background leaves the rows on it without a figure, and the
        # other figures are still printed
        files = self.good_files()
        files["background_offset.txt"] = "switch 0\nstopped 1\n"
        done = self.run_on(files, offset=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertNotIn("background_offset_error_lsb", done.stdout)
        self.assertIn("background_enob_bits = ", done.stdout)

    def test_background_offset_asked_but_missing_fails(self):
        done = self.run_on(self.good_files(), offset=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("background_offset_error_lsb", done.stdout)

    def test_empty_background_record_reads_unconverged(self):
        files = self.good_files()
        files["background_trajectory.txt"] = ""
        done = self.run_on(files)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("background_converge_pairs = 20481\n", done.stdout)

    def test_missing_file_fails(self):
        files = self.good_files()
        del files["trajectory.txt"]
        done = self.run_on(files)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("converge_pairs", done.stdout)

    def test_garbled_line_fails(self):
        files = self.good_files()
        files["sine.txt"] = files["sine.txt"].replace("\n", "\nnan-ish\n", 1)
        self.assertNotEqual(self.run_on(files).returncode, 0)


if __name__ == "__main__":
    unittest.main()
