"""Short tests of scripts/code_error.py."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import code_error  # noqa: E402

LEVELS = """\
# start_ns end_ns vin
0 1000 -0.6
1000 2000 0.0
2000 3000 0.6
"""


# Plate code 1010100011 is +W9 -W8 +W7 -W6 +W5 -W4 -W3 -W2 +W1 +W0, 152,930 / 1024 LSB by hand from the
# design weights; its second conversion clears capacitor 5, which takes 2 W5 = 36,828 / 1024 off.
FIRST_PLATE = "1010100011"
SECOND_PLATE = "1010000011"
FIRST_SUM = 152930 / 1024
SECOND_SUM = (152930 - 36828) / 1024


def run(levels, codes, pairs=0, offsets=0, rtl=None, registers=None, model=None):
    """(exit code, stdout) of the script on these texts."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "levels.txt").write_text(levels)
        (folder / "codes.txt").write_text(codes)
        command = [sys.executable, str(ROOT / "scripts/code_error.py"), "--levels", str(folder / "levels.txt"),
                   "--pairs", str(pairs), "--offsets", str(offsets)]
        if rtl is not None:
            (folder / "logic.sv").write_text(rtl)
            command += ["--rtl", str(folder / "logic.sv")]
        if registers is not None:
            command += ["--registers", str(registers)]
        if model is not None:
            (folder / "model.txt").write_text(model)
            command += ["--model", str(folder / "model.txt")]
        done = subprocess.run(command + [str(folder / "codes.txt")], capture_output=True, text=True)
        return done.returncode, done.stdout


def pair(first=FIRST_SUM, second=SECOND_SUM, plates=(FIRST_PLATE, SECOND_PLATE)):
    """codes.txt lines of one pair's two conversions."""
    return f"d1 plate {plates[0]} sum {first:.4f}\nd2 plate {plates[1]} sum {second:.4f}\n"


def calibration(first=FIRST_SUM, second=SECOND_SUM, offset=None, plates=(FIRST_PLATE, SECOND_PLATE)):
    """codes.txt lines of one pair, its stimulus and, if given, an offset over two conversions
    whose sums lie 0.25 LSB either side of it."""
    lines = pair(first, second, plates)
    if offset is not None:
        lines += f"zero sum {offset - 0.25:.4f}\nzero sum {offset + 0.25:.4f}\n"
    lines += f"stimulus {first - second:.4f}\n"
    if offset is not None:
        lines += f"offset {offset:.4f} from 2\n"
    return lines


LEVEL_CODES = "code 256 at 250\ncode 512 at 1250\ncode 768 at 2250\n"


def figure(stdout, name):
    values = [line.split("=")[1] for line in stdout.splitlines() if line.startswith(name + " =")]
    return float(values[0]) if len(values) == 1 else None


class ExpectedCode(unittest.TestCase):
    def test_known_levels(self):
        # 0.6 V is 256 LSB of 2.34375 mV; a factor of 2 in the LSB or a swapped sign moves these by 128 or more
        self.assertEqual(code_error.expected_code(0.6), 768)
        self.assertEqual(code_error.expected_code(-0.6), 256)
        self.assertEqual(code_error.expected_code(0.0), 512)

    def test_rounds_half_up_and_clamps(self):
        self.assertEqual(code_error.expected_code(0.5 * code_error.LSB), 513)
        self.assertEqual(code_error.expected_code(0.49 * code_error.LSB), 512)
        self.assertEqual(code_error.expected_code(1.2), 1023)
        self.assertEqual(code_error.expected_code(-1.2), 0)


class DesignSum(unittest.TestCase):
    def setUp(self):
        self.weights = code_error.read_weights((ROOT / "rtl/sar_logic.sv").read_text())

    def test_weights_of_the_logic(self):
        self.assertEqual(len(self.weights), 10)
        self.assertAlmostEqual(self.weights[5], 18414 / 1024)
        self.assertAlmostEqual(sum(self.weights), 512)

    def test_known_plate_codes(self):
        self.assertAlmostEqual(code_error.design_sum(FIRST_PLATE, self.weights), FIRST_SUM, places=9)
        self.assertAlmostEqual(code_error.design_sum(SECOND_PLATE, self.weights), SECOND_SUM, places=9)

    def test_sign_of_the_array(self):
        # every bottom plate on vrefp on the p side is a full-scale positive input
        self.assertAlmostEqual(code_error.design_sum("1111111111", self.weights), 512)
        self.assertAlmostEqual(code_error.design_sum("0000000000", self.weights), -512)
        self.assertAlmostEqual(code_error.design_sum("1000000000", self.weights), (248593 - 275695) / 1024)

    def test_garbled_plate_code_fails(self):
        for plate in ("101010001", "10101000112", "1010x00011"):
            with self.assertRaises(code_error.BadInput):
                code_error.design_sum(plate, self.weights)

    def test_garbled_weights_fail(self):
        text = (ROOT / "rtl/sar_logic.sv").read_text()
        with self.assertRaises(code_error.BadInput):
            code_error.read_weights(text.replace("W3_DESIGN = 20'd4604", "W3_DESIGN = 20'hx"))
        with self.assertRaises(code_error.BadInput):
            code_error.read_weights("")


class WholeScript(unittest.TestCase):
    def test_known_error(self):
        codes = "code 259 at 250\ncode 512 at 1250\ncode 767 at 2250\n" + calibration()
        status, stdout = run(LEVELS, codes, pairs=1)
        self.assertEqual(status, 0)
        self.assertEqual(figure(stdout, "level_error_lsb"), 3)
        self.assertEqual(figure(stdout, "pair_error_lsb"), 0)
        self.assertEqual(figure(stdout, "code_error_lsb"), 3)
        self.assertAlmostEqual(figure(stdout, "stimulus_lsb"), 2 * 18414 / 1024, places=3)

    def test_swapped_sign_is_caught(self):
        codes = "code 768 at 250\ncode 512 at 1250\ncode 256 at 2250\n"
        self.assertEqual(figure(run(LEVELS, codes)[1], "code_error_lsb"), 512)

    def test_worst_in_both_orders(self):
        first = "code 258 at 250\ncode 512 at 1250\ncode 763 at 2250\n"
        second = "code 251 at 250\ncode 512 at 1250\ncode 766 at 2250\n"
        self.assertEqual(figure(run(LEVELS, first)[1], "code_error_lsb"), 5)
        self.assertEqual(figure(run(LEVELS, second)[1], "code_error_lsb"), 5)

    def test_missing_code_fails(self):
        self.assertNotEqual(run(LEVELS, "code 256 at 250\ncode 512 at 1250\n")[0], 0)

    def test_code_outside_windows_fails(self):
        self.assertNotEqual(run(LEVELS, "code 256 at 250\ncode 512 at 1250\ncode 768 at 2250\ncode 1 at 3500\n")[0], 0)

    def test_two_codes_in_one_window_fail(self):
        self.assertNotEqual(run(LEVELS, "code 256 at 250\ncode 256 at 750\ncode 512 at 1250\ncode 768 at 2250\n")[0], 0)

    def test_garbled_codes_fail(self):
        self.assertNotEqual(run(LEVELS, "code 256 at 250\ncode x at 1250\ncode 768 at 2250\n")[0], 0)

    def test_garbled_levels_fail(self):
        self.assertNotEqual(run("0 1000 nonsense\n", "code 256 at 250\n")[0], 0)
        self.assertNotEqual(run("", "code 256 at 250\n")[0], 0)

    def test_pair_error_known_answer(self):
        status, stdout = run(LEVELS, LEVEL_CODES + calibration(FIRST_SUM + 0.75, SECOND_SUM - 1.25), pairs=1)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figure(stdout, "pair_error_lsb"), 1.25, places=3)
        self.assertAlmostEqual(figure(stdout, "code_error_lsb"), 1.25, places=3)

    def test_swapped_plate_sign_is_caught(self):
        # sums of the opposite sign, as from an array or a plate decode wired the other way round
        status, stdout = run(LEVELS, LEVEL_CODES + calibration(-FIRST_SUM, -SECOND_SUM), pairs=1)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figure(stdout, "pair_error_lsb"), 2 * FIRST_SUM, places=3)

    def test_complemented_plate_codes_fail(self):
        # dacn written in place of dacp: capacitor 5 reads -1 in the first conversion
        flip = str.maketrans("01", "10")
        plates = (FIRST_PLATE.translate(flip), SECOND_PLATE.translate(flip))
        self.assertNotEqual(run(LEVELS, LEVEL_CODES + calibration(plates=plates), pairs=1)[0], 0)

    def test_plates_on_vcm_are_caught(self):
        # references blocked while the plate code is sampled: both sums near zero
        status, stdout = run(LEVELS, LEVEL_CODES + calibration(0.2, -0.3), pairs=1)
        self.assertEqual(status, 0)
        self.assertGreater(figure(stdout, "code_error_lsb"), 100)

    def test_offset_against_zero(self):
        status, stdout = run(LEVELS, LEVEL_CODES + calibration(offset=-1.5), pairs=1, offsets=2)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figure(stdout, "offset_lsb"), -1.5)
        self.assertAlmostEqual(figure(stdout, "code_error_lsb"), 1.5)

    def test_offset_must_be_the_mean_of_its_conversions(self):
        # a divider that floors to 1/1024 LSB passes, and an offset register left at its reset value fails
        floored = LEVEL_CODES + calibration(offset=0.5).replace("offset 0.5000", "offset 0.4991")
        self.assertEqual(run(LEVELS, floored, pairs=1, offsets=2)[0], 0)
        for value in ("0.0000", "0.5100", "-0.5000"):
            stuck = LEVEL_CODES + calibration(offset=0.5).replace("offset 0.5000", f"offset {value}")
            self.assertNotEqual(run(LEVELS, stuck, pairs=1, offsets=2)[0], 0, value)
        extra = LEVEL_CODES + calibration(offset=0.5).replace("stimulus", "zero sum 0.5000\nstimulus")
        self.assertNotEqual(run(LEVELS, extra, pairs=1, offsets=2)[0], 0)

    def test_worst_part_in_every_order(self):
        level_worst = "code 259 at 250\ncode 512 at 1250\ncode 768 at 2250\n"
        cases = [
            (level_worst + calibration(FIRST_SUM + 1, SECOND_SUM, offset=0.5), 3),
            (LEVEL_CODES + calibration(FIRST_SUM - 2.5, SECOND_SUM, offset=0.5), 2.5),
            (LEVEL_CODES + calibration(FIRST_SUM, SECOND_SUM + 2.5, offset=0.5), 2.5),
            (LEVEL_CODES + calibration(FIRST_SUM + 0.5, SECOND_SUM, offset=-2.75), 2.75),
        ]
        for codes, worst in cases:
            self.assertAlmostEqual(figure(run(LEVELS, codes, pairs=1, offsets=2)[1], "code_error_lsb"), worst, places=3)

    def test_worst_pair_in_both_orders(self):
        first = pair(FIRST_SUM + 1.5, SECOND_SUM) + calibration(FIRST_SUM, SECOND_SUM - 0.5)
        second = pair(FIRST_SUM + 0.5, SECOND_SUM) + calibration(FIRST_SUM, SECOND_SUM - 1.5)
        self.assertAlmostEqual(figure(run(LEVELS, LEVEL_CODES + first, pairs=2)[1], "pair_error_lsb"), 1.5, places=3)
        self.assertAlmostEqual(figure(run(LEVELS, LEVEL_CODES + second, pairs=2)[1], "pair_error_lsb"), 1.5, places=3)

    def test_missing_calibration_lines_fail(self):
        full = LEVEL_CODES + calibration(offset=0.25)
        self.assertEqual(run(LEVELS, full, pairs=1, offsets=2)[0], 0)
        for dropped in ("d1 ", "d2 ", "zero sum", "stimulus", "offset"):
            codes = "".join(line + "\n" for line in full.splitlines() if not line.startswith(dropped))
            self.assertNotEqual(run(LEVELS, codes, pairs=1, offsets=2)[0], 0, dropped)

    def test_counts_that_differ_from_the_deck_fail(self):
        codes = LEVEL_CODES + calibration(offset=0.25)
        self.assertNotEqual(run(LEVELS, codes, pairs=2, offsets=2)[0], 0)
        self.assertNotEqual(run(LEVELS, codes, pairs=1, offsets=4)[0], 0)
        self.assertNotEqual(run(LEVELS, codes, pairs=1, offsets=0)[0], 0)
        self.assertNotEqual(run(LEVELS, LEVEL_CODES, pairs=1)[0], 0)

    def test_garbled_calibration_lines_fail(self):
        garbled = [
            calibration().replace("sum", "total", 1),
            calibration().replace(FIRST_PLATE, "101010001x", 1),
            calibration().replace(f"{FIRST_SUM:.4f}", "nan", 1),
            calibration().replace(f"{FIRST_SUM:.4f}", "1.2.3", 1),
            calibration(offset=0.25).replace("from 2", "from two"),
            calibration(offset=0.25).replace("zero sum", "zero", 1),
            calibration().replace("d1 ", "d2 ", 1),
            calibration(plates=(FIRST_PLATE, "1010100010")),
            calibration(plates=(SECOND_PLATE, SECOND_PLATE)),
            calibration() + "error: sim_args lack +calibration_pairs= or +offset_conversions=\n",
        ]
        for codes in garbled:
            offsets = 2 if "offset" in codes else 0
            self.assertNotEqual(run(LEVELS, LEVEL_CODES + codes, pairs=1, offsets=offsets)[0], 0, codes)

    def test_garbled_logic_fails(self):
        self.assertNotEqual(run(LEVELS, LEVEL_CODES + calibration(), pairs=1, rtl="module sar_logic; endmodule\n")[0], 0)

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/code_error.py"), "--levels", "/nonexistent/levels.txt",
                               "--pairs", "1", "--offsets", "0", "/nonexistent/codes.txt"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("code_error_lsb", done.stdout)


MODEL_CODES = "-0.6000000 256 255.9\n0.0000000 512 512.2\n0.6000000 768 768.0\n"


class SavedRegistersAndModel(unittest.TestCase):
    def test_agreement_known_answer(self):
        model = "-0.6 255 255.4\n0.0 512 512.0\n0.6 770 769.8\n"
        code, out = run(LEVELS, "registers 12 from saved.txt\n" + LEVEL_CODES, registers=12, model=model)
        self.assertEqual(code, 0)
        self.assertEqual(figure(out, "agreement_lsb"), 2)
        self.assertEqual(figure(out, "code_error_lsb"), 0)

    def test_worst_agreement_in_both_orders(self):
        for model in ("-0.6 253 0\n0.0 512 0\n0.6 767 0\n", "-0.6 255 0\n0.0 512 0\n0.6 771 0\n"):
            code, out = run(LEVELS, "registers 12 from saved.txt\n" + LEVEL_CODES, registers=12, model=model)
            self.assertEqual(figure(out, "agreement_lsb"), 3)

    def test_register_count_must_match(self):
        self.assertNotEqual(run(LEVELS, "registers 11 from saved.txt\n" + LEVEL_CODES, registers=12)[0], 0)
        self.assertNotEqual(run(LEVELS, LEVEL_CODES, registers=12)[0], 0)
        self.assertNotEqual(run(LEVELS, "registers 12 from saved.txt\n" + LEVEL_CODES)[0], 0)

    def test_triggered_lines_are_read(self):
        written = code_error.read_codes("registers 9 from tests/cases/triggered_registers.txt\nregister 11 reads 1045504\n"
                                        "sample at edge 68\nconvert decisions 11111010101 at edge 68\n")
        self.assertEqual((written["registers"], written["register_file"]), (9, "tests/cases/triggered_registers.txt"))
        self.assertEqual(written["readback"], [(11, 1045504)])
        self.assertEqual(written["conversions"], [("11111010101", 68)])
        for garbled in ("register 11 reads -3072", "register x reads 3", "convert decisions 1111101010 at edge 68",
                        "convert decisions 11111010101"):
            with self.assertRaises(code_error.BadInput):
                code_error.read_codes(garbled)

    def test_read_back_or_decisions_fail_here(self):
        # A run with either belongs to scripts/triggered_error.py, which checks them
        codes = "registers 12 from saved.txt\n" + LEVEL_CODES
        self.assertNotEqual(run(LEVELS, codes + "register 3 reads 4604\n", registers=12)[0], 0)
        self.assertNotEqual(run(LEVELS, codes + "convert decisions 11111010101 at edge 68\n", registers=12)[0], 0)

    def test_model_at_other_levels_fails(self):
        model = "-0.6 256 0\n0.1 512 0\n0.6 768 0\n"
        self.assertNotEqual(run(LEVELS, "registers 12 from saved.txt\n" + LEVEL_CODES, registers=12, model=model)[0], 0)

    def test_garbled_or_short_model_fails(self):
        codes = "registers 12 from saved.txt\n" + LEVEL_CODES
        for model in ("", "-0.6 256\n0.0 512 0\n0.6 768 0\n", "-0.6 x 0\n0.0 512 0\n0.6 768 0\n",
                      "-0.6 256 0\n0.0 512 0\n"):
            self.assertNotEqual(run(LEVELS, codes, registers=12, model=model)[0], 0)


if __name__ == "__main__":
    unittest.main()
