"""Short tests of scripts/triggered_error.py."""

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import code_error  # noqa: E402
import triggered_error  # noqa: E402

# Windows around the sampling instants of edges 68, 101, 142 and 174 (10 ns + 62.5 ns an edge)
LEVELS = """\
# start_ns end_ns vin
4228.75 4291.25 1.1414062
6291.25 6353.75 -0.3
8853.75 8916.25 0.3
10853.75 10916.25 -1.14375
"""

# Plate code 0111100001 is -W9 +W8 +W7 +W6 +W5 -W4 -W3 -W2 -W1 +W0, -9,728 / 1024 LSB by hand from the
# design weights. Its second frame clears capacitor 5, which takes 2 W5 = 36,828 / 1024 LSB off.
FIRST_PLATE = "0111100001"
SECOND_PLATE = "0111000001"
FIRST_SUM = -9728 / 1024
SECOND_SUM = (-9728 - 36828) / 1024
DECISIONS = "01111000011"


def codes(first=FIRST_SUM, second=SECOND_SUM, repeat="01111000011", values=(999, 384, 640, 24),
          starts=(63, 96, 137, 169), repeat_edge=190, registers=9):
    """codes.txt of the planned run: four conversions, a pair across the second one, and the first
    frame again after the fourth."""
    lines = [f"registers {registers} from tests/cases/triggered_registers.txt"]
    conversions = list(zip((68, 101, 142, 174), (4260.0, 6322.5, 8885.0, 10885.0), values))
    events = [(edge, f"start at edge {edge}") for edge in starts]
    for edge, time, code in conversions:
        events += [(edge, f"sample at edge {edge}"), (edge + 12, f"code {code} at {time:.3f}")]
    events += [(84 + 12, f"background d1 plate {FIRST_PLATE} sum {first:.4f} decisions {DECISIONS} at edge 84"),
               (117 + 12, f"background d2 plate {SECOND_PLATE} sum {second:.4f} decisions 01101110110 at edge 117"),
               (repeat_edge + 12, f"background d1 plate {FIRST_PLATE} sum {first:.4f} decisions {repeat} at edge {repeat_edge}")]
    return "\n".join(lines + [text for _, text in sorted(events, key=lambda event: event[0])]) + "\n"


def run(text, levels=LEVELS, starts=4, pairs=1, registers=9):
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "levels.txt").write_text(levels)
        (folder / "codes.txt").write_text(text)
        done = subprocess.run([sys.executable, str(ROOT / "scripts/triggered_error.py"), "--levels", str(folder / "levels.txt"),
                               "--starts", str(starts), "--pairs", str(pairs), "--registers", str(registers),
                               str(folder / "codes.txt")], capture_output=True, text=True)
        return done.returncode, done.stdout


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(name + " =")]


class KnownAnswers(unittest.TestCase):
    def test_planned_run(self):
        status, stdout = run(codes())
        self.assertEqual(status, 0, stdout)
        self.assertEqual(figures(stdout, "code_error_lsb"), [0])
        self.assertAlmostEqual(figures(stdout, "difference_error_lsb")[0], 0, places=3)
        self.assertEqual(figures(stdout, "decisions_differing"), [0])
        self.assertEqual(figures(stdout, "latency_cycles"), [5, 5, 5, 5])
        self.assertIn("1 conversions between", stdout)

    def test_design_difference_is_twice_w5(self):
        weights = code_error.read_weights((ROOT / "rtl/sar_logic.sv").read_text())
        first = ("d1", FIRST_PLATE, FIRST_SUM, DECISIONS, 84)
        second = ("d2", SECOND_PLATE, SECOND_SUM, DECISIONS, 117)
        rows = triggered_error.difference_errors([(first, second)], weights, [101])
        self.assertEqual(rows[0][2], 1)
        self.assertAlmostEqual(rows[0][4], 2 * 18414 / 1024, places=9)
        self.assertAlmostEqual(code_error.design_sum(FIRST_PLATE, weights), FIRST_SUM, places=9)

    def test_difference_error(self):
        # D1 1.25 LSB high and D2 0.5 LSB low give D1 - D2 1.75 LSB above 2 W5; a swapped sign would give 2 W5 + ...
        status, stdout = run(codes(first=FIRST_SUM + 1.25, second=SECOND_SUM - 0.5))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures(stdout, "difference_error_lsb")[0], 1.75, places=3)
        self.assertAlmostEqual(figures(stdout, "code_error_lsb")[0], 1.75, places=3)

    def test_frames_swapped_are_caught(self):
        status, stdout = run(codes(first=SECOND_SUM, second=FIRST_SUM))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures(stdout, "difference_error_lsb")[0], 4 * 18414 / 1024, places=3)

    def test_level_error(self):
        status, stdout = run(codes(values=(999, 387, 640, 24)))
        self.assertEqual(status, 0)
        self.assertEqual(figures(stdout, "level_error_lsb"), [3])
        self.assertEqual(figures(stdout, "code_error_lsb"), [3])

    def test_worst_part_in_both_orders(self):
        level_worst = run(codes(values=(999, 384, 643, 24), first=FIRST_SUM + 1.5))[1]
        pair_worst = run(codes(values=(999, 384, 641, 24), first=FIRST_SUM + 2.5))[1]
        self.assertAlmostEqual(figures(level_worst, "code_error_lsb")[0], 3, places=3)
        self.assertAlmostEqual(figures(pair_worst, "code_error_lsb")[0], 2.5, places=3)

    def test_differing_decisions(self):
        status, stdout = run(codes(repeat="11111001011"))
        self.assertEqual(status, 0)
        self.assertEqual(figures(stdout, "decisions_differing"), [2])

    def test_worst_repeat_in_both_orders(self):
        for repeats in (("01111000010", "11111011011"), ("11111011011", "01111000010")):
            text = codes(repeat=repeats[0]) + \
                f"sample at edge 250\ncode 512 at 15635.000\nbackground d1 plate {FIRST_PLATE} sum 0 decisions {repeats[1]} at edge 266\n"
            levels = LEVELS + "15603.75 15666.25 0.0\n"
            status, stdout = run(text.replace("start at edge 169\n", "start at edge 169\nstart at edge 245\n"), levels=levels, starts=5)
            self.assertEqual(status, 0, stdout)
            self.assertEqual(figures(stdout, "decisions_differing"), [3])

    def test_latency_of_each_start(self):
        status, stdout = run(codes(starts=(63, 95, 137, 169)))
        self.assertEqual(status, 0)
        self.assertEqual(figures(stdout, "latency_cycles"), [5, 6, 5, 5])
        status, stdout = run(codes(starts=(63, 96, 138, 169)))
        self.assertEqual(figures(stdout, "latency_cycles"), [5, 5, 4, 5])


class BadRuns(unittest.TestCase):
    def test_missing_or_extra_start_fails(self):
        self.assertNotEqual(run(codes(starts=(63, 96, 137)))[0], 0)
        self.assertNotEqual(run(codes(), starts=5)[0], 0)
        self.assertNotEqual(run(codes(starts=(63, 64, 96, 137, 169)), starts=5)[0], 0)

    def test_missing_conversion_fails(self):
        text = codes().replace("code 640 at 8885.000\n", "")
        self.assertNotEqual(run(text)[0], 0)
        self.assertNotEqual(run(codes().replace("sample at edge 142\n", ""))[0], 0)

    def test_missing_pair_frame_fails(self):
        self.assertNotEqual(run("".join(line + "\n" for line in codes().splitlines() if "background d2" not in line))[0], 0)
        self.assertNotEqual(run(codes(), pairs=2)[0], 0)

    def test_pair_not_across_a_conversion_fails(self):
        text = codes().replace("sample at edge 101\n", "").replace("code 384 at 6322.500\n", "")
        text = text.replace("start at edge 96\n", "")
        self.assertNotEqual(run(text, levels=LEVELS.replace("6291.25 6353.75 -0.3\n", ""), starts=3)[0], 0)

    def test_repeat_missing_or_not_after_a_conversion_fails(self):
        self.assertNotEqual(run(codes(repeat_edge=206))[0], 0)
        text = "".join(line + "\n" for line in codes().splitlines() if "at edge 190" not in line)
        self.assertNotEqual(run(text)[0], 0)

    def test_repeats_after_conversions_of_one_sign_fail(self):
        self.assertNotEqual(run(codes(values=(24, 384, 640, 24)), levels=LEVELS.replace("1.1414062", "-1.14375"))[0], 0)

    def test_garbled_lines_fail(self):
        garbled = [
            codes().replace("decisions 01111000011 at edge 84", "decisions 0111100001 at edge 84"),
            codes().replace("start at edge 96", "start at edge x"),
            codes().replace("sample at edge 101", "sampled at edge 101"),
            codes().replace(f"sum {FIRST_SUM:.4f}", "sum nan", 1),
            codes().replace(f"plate {SECOND_PLATE}", "plate 0111100000"),
            codes() + "error: cannot read tests/cases/triggered_registers.txt\n",
            codes() + "d1 plate 0111100001 sum -9.5000\n",
        ]
        for text in garbled:
            self.assertNotEqual(run(text)[0], 0, text)

    def test_register_count_must_match(self):
        self.assertNotEqual(run(codes(registers=8))[0], 0)
        self.assertNotEqual(run(codes().replace("registers 9 from tests/cases/triggered_registers.txt\n", ""))[0], 0)

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/triggered_error.py"), "--levels", "/nonexistent/levels.txt",
                               "--starts", "4", "--pairs", "1", "--registers", "9", "/nonexistent/codes.txt"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("code_error_lsb", done.stdout)
        self.assertNotEqual(run("")[0], 0)


class ForegroundScript(unittest.TestCase):
    def test_code_error_rejects_a_triggered_run(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "levels.txt").write_text(LEVELS)
            (folder / "codes.txt").write_text(codes())
            done = subprocess.run([sys.executable, str(ROOT / "scripts/code_error.py"), "--levels", str(folder / "levels.txt"),
                                   "--pairs", "0", "--offsets", "0", "--registers", "9", str(folder / "codes.txt")],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
