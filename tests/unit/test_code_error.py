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


def run(levels, codes):
    """(exit code, stdout) of the script on these two texts."""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "levels.txt").write_text(levels)
        (folder / "codes.txt").write_text(codes)
        done = subprocess.run([sys.executable, str(ROOT / "scripts/code_error.py"), "--levels", str(folder / "levels.txt"),
                               str(folder / "codes.txt")], capture_output=True, text=True)
        return done.returncode, done.stdout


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


class WholeScript(unittest.TestCase):
    def test_known_error(self):
        codes = "code 259 at 250\nstimulus 35.9\ncode 512 at 1250\ncode 767 at 2250\n"
        status, stdout = run(LEVELS, codes)
        self.assertEqual(status, 0)
        self.assertEqual(figure(stdout, "code_error_lsb"), 3)
        self.assertAlmostEqual(figure(stdout, "stimulus_lsb"), 35.9)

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

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/code_error.py"), "--levels", "/nonexistent/levels.txt",
                               "/nonexistent/codes.txt"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("code_error_lsb", done.stdout)


if __name__ == "__main__":
    unittest.main()
