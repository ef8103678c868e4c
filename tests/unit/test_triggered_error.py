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

LSB = 2.4 / 1024
DESIGN = code_error.read_weights((ROOT / "rtl/sar_logic.sv").read_text())

# Windows around the sampling instants of edges 68, 101, 142 and 174 (10 ns + 62.5 ns an edge)
LEVELS = """\
# start_ns end_ns vin
4228.75 4291.25 1.1414062
6291.25 6353.75 -0.3
8853.75 8916.25 0.3
10853.75 10916.25 -1.14375
"""

# W_5 and the offset 3 LSB above their design values and W_9 3 LSB below
REGISTERS = """\
# address value
3 4604
4 9207
5 21486
6 36829
7 69054
8 131970
9 245521
10 36829
11 3072
"""
WRITTEN = {3: 4604, 4: 9207, 5: 21486, 6: 36829, 7: 69054, 8: 131970, 9: 245521, 10: 36829, 11: 3072}

# Decisions of an ideal converter at the four levels, d_9 first, by hand from the design weights.
# With W_5 3 LSB up, W_9 3 LSB down and the offset 3 LSB up, the codes move by 3 d_5 - 3 d_9 - 3:
# 999 - 3, 384 + 3, 640 - 9 and 24 - 3.
CONVERSIONS = ["11111010101", "01011011101", "10100100010", "00000101001"]
CODES = (996, 387, 631, 21)

# Plate code 0111100001 is -W9 +W8 +W7 +W6 +W5 -W4 -W3 -W2 -W1 +W0, -9,728 / 1024 LSB by hand from the
# design weights, and its second frame clears capacitor 5. An ideal converter decides each plate code
# itself, so the written weights add 3 + 3 LSB to the first frame (d_9 = 0, d_5 = 1) and
# 3 - 3 LSB to the second (d_9 = 0, d_5 = 0).
FIRST_PLATE = "0111100001"
SECOND_PLATE = "0111000001"
FIRST_DECISIONS = "01111000011"
SECOND_DECISIONS = "01110000010"
FIRST_SUM = -9728 / 1024 + 6
SECOND_SUM = (-9728 - 36828) / 1024
PAIR_DIFFERENCE = (36828 + 6144) / 1024

ATTENUATION = 0.936
W9 = 248593 / 1024


def codes(first=FIRST_SUM, second=SECOND_SUM, repeat=FIRST_DECISIONS, values=CODES, conversions=CONVERSIONS,
          starts=(63, 96, 137, 169), repeat_edge=190, registers=9, register_file=None, readback=None):
    """codes.txt of the planned run: the register read-back, four conversions, a pair across the
    second one, and the first frame again after the fourth."""
    register_file = register_file or "{folder}/registers.txt"
    lines = [f"registers {registers} from {register_file}"]
    lines += [f"register {address} reads {value}" for address, value in (WRITTEN if readback is None else readback).items()]
    events = [(edge, f"start at edge {edge}") for edge in starts]
    samples = zip((68, 101, 142, 174), (4260.0, 6322.5, 8885.0, 10885.0), values, conversions)
    for edge, time, code, decisions in samples:
        events += [(edge, f"sample at edge {edge}"), (edge + 12, f"code {code} at {time:.3f}"),
                   (edge + 12, f"convert decisions {decisions} at edge {edge}")]
    events += [(84 + 12, f"background d1 plate {FIRST_PLATE} sum {first:.4f} decisions {FIRST_DECISIONS} at edge 84"),
               (117 + 12, f"background d2 plate {SECOND_PLATE} sum {second:.4f} decisions {SECOND_DECISIONS} at edge 117"),
               (repeat_edge + 12, f"background d1 plate {FIRST_PLATE} sum {first:.4f} decisions {repeat} at edge {repeat_edge}")]
    return "\n".join(lines + [text for _, text in sorted(events, key=lambda event: event[0])]) + "\n"


def top_lines(edge, residue, attenuation=ATTENUATION, late_ns=0.8):
    """The measures at the comparator clock's rise after an edge, for a residue in LSB, which takes
    top_p below top_n when positive."""
    volts = -residue * attenuation * LSB
    return [f"cmp_clk_rise_{edge} = {(10 + 62.5 * edge + late_ns) * 1e-9:.9e}",
            f"top_p_{edge} = {0.9 + volts / 2:.9e}", f"top_n_{edge} = {0.9 - volts / 2:.9e}"]


def measures(delays=(312.8, 312.8, 312.8, 312.8), starts=(63, 96, 137, 169), residues=(-9.5, -9.5),
             attenuation=ATTENUATION, frames=(84, 190)):
    """run.log lines of the deck's measures, as ngspice prints them, with its other lines around them."""
    lines = ["Measurements for Transient Analysis", "",
             "ivdda_mean          =  -5.950000e-05 from=  4.010000e-06 to=  1.263500e-05"]
    lines += [f"tsw_delay_{edge}          =  {delay * 1e-9:.6e} targ=  1e-06 trig=  1e-06"
              for edge, delay in zip(starts, delays)]
    for frame, residue in zip(frames, residues):
        # the first frame decides d_9 = 0, so the residue rises by W_9 at the second decision
        lines += top_lines(frame + 1, residue, attenuation) + top_lines(frame + 2, residue + W9, attenuation)
    return "\n".join(lines + ["Total analysis time (seconds) = 305.2"]) + "\n"


def run(text, levels=LEVELS, starts=4, pairs=1, registers=REGISTERS, log=None):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder)
        (path / "levels.txt").write_text(levels)
        (path / "codes.txt").write_text(text.replace("{folder}", folder))
        (path / "registers.txt").write_text(registers)
        (path / "run.log").write_text(measures() if log is None else log)
        done = subprocess.run([sys.executable, str(ROOT / "scripts/triggered_error.py"), "--levels", str(path / "levels.txt"),
                               "--starts", str(starts), "--pairs", str(pairs), "--registers", str(path / "registers.txt"),
                               "--measures", str(path / "run.log"), str(path / "codes.txt")],
                              capture_output=True, text=True)
        return done.returncode, done.stdout


def figures(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(name + " =")]


class KnownAnswers(unittest.TestCase):
    def test_planned_run(self):
        status, stdout = run(codes())
        self.assertEqual(status, 0, stdout)
        self.assertEqual(figures(stdout, "level_error_lsb"), [0])
        self.assertAlmostEqual(figures(stdout, "difference_error_lsb")[0], 0, places=3)
        self.assertAlmostEqual(figures(stdout, "code_error_lsb")[0], 0, places=3)
        self.assertEqual(figures(stdout, "decisions_differing"), [0])
        self.assertAlmostEqual(figures(stdout, "frame_memory_lsb")[0], 0, places=4)
        self.assertAlmostEqual(figures(stdout, "top_attenuation")[0], ATTENUATION, places=4)
        self.assertEqual(figures(stdout, "latency_cycles"), [5, 5, 5, 5])
        self.assertEqual(figures(stdout, "latency_ns"), [312.8] * 4)
        self.assertIn("1 conversions between", stdout)
        self.assertIn("register 5 reads 21486, written 21486", stdout)

    def test_codes_expected_from_the_registers(self):
        weights, offset = triggered_error.applied_registers(WRITTEN, DESIGN)
        self.assertAlmostEqual(offset, 3, places=9)
        self.assertAlmostEqual(weights[5] - DESIGN[5], 3, places=9)
        self.assertAlmostEqual(weights[9] - DESIGN[9], -3, places=9)
        shifts = [triggered_error.weight_shift(decisions, weights, DESIGN) for decisions in CONVERSIONS]
        self.assertEqual([round(shift, 9) for shift in shifts], [0, 6, -6, 0])
        self.assertEqual([triggered_error.expected_code(vin, shift - offset) for vin, shift in
                          zip((1.1414062, -0.3, 0.3, -1.14375), shifts)], list(CODES))

    def test_a_lost_write_reads_3_lsb(self):
        # The design codes less the offset: the codes of a logic that lost the W_5 write, with
        # W_9 mended back to its design value
        status, stdout = run(codes(values=(996, 381, 637, 21)))
        self.assertEqual(status, 0, stdout)
        self.assertEqual(figures(stdout, "level_error_lsb"), [6])
        # and one that lost the offset
        status, stdout = run(codes(values=(999, 390, 634, 24)))
        self.assertEqual(figures(stdout, "level_error_lsb"), [3])
        # a pair summed with the design W_5
        status, stdout = run(codes(first=FIRST_SUM - 3, second=SECOND_SUM + 3))
        self.assertAlmostEqual(figures(stdout, "difference_error_lsb")[0], 6, places=3)

    def test_w9_is_mended_to_512(self):
        registers = {**WRITTEN, 9: 248593}
        weights, _ = triggered_error.applied_registers(registers, DESIGN)
        self.assertAlmostEqual(sum(weights), 512, places=9)
        self.assertAlmostEqual(weights[9] - DESIGN[9], -3, places=9)
        weights, _ = triggered_error.applied_registers({11: -3072}, DESIGN)
        self.assertEqual(weights, DESIGN)

    def test_negative_offset_reads_back_in_20_bits(self):
        registers = REGISTERS.replace("11 3072", "11 -3072")
        readback = {**WRITTEN, 11: (1 << 20) - 3072}
        values = (1002, 393, 637, 27)
        status, stdout = run(codes(readback=readback, values=values), registers=registers)
        self.assertEqual(status, 0, stdout)
        self.assertEqual(figures(stdout, "level_error_lsb"), [0])

    def test_difference_error(self):
        # D1 1.25 LSB high and D2 0.5 LSB low give D1 - D2 1.75 LSB above the expected
        status, stdout = run(codes(first=FIRST_SUM + 1.25, second=SECOND_SUM - 0.5))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures(stdout, "difference_error_lsb")[0], 1.75, places=3)
        self.assertAlmostEqual(figures(stdout, "code_error_lsb")[0], 1.75, places=3)
        self.assertIn(f"expected {PAIR_DIFFERENCE:+.4f}", stdout)

    def test_frames_swapped_are_caught(self):
        status, stdout = run(codes(first=SECOND_SUM, second=FIRST_SUM))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures(stdout, "difference_error_lsb")[0], 2 * PAIR_DIFFERENCE, places=3)

    def test_level_error(self):
        status, stdout = run(codes(values=(996, 390, 631, 21)))
        self.assertEqual(status, 0)
        self.assertEqual(figures(stdout, "level_error_lsb"), [3])
        self.assertEqual(figures(stdout, "code_error_lsb"), [3])

    def test_worst_part_in_both_orders(self):
        level_worst = run(codes(values=(996, 387, 634, 21), first=FIRST_SUM + 1.5))[1]
        pair_worst = run(codes(values=(996, 387, 632, 21), first=FIRST_SUM + 2.5))[1]
        self.assertAlmostEqual(figures(level_worst, "code_error_lsb")[0], 3, places=3)
        self.assertAlmostEqual(figures(pair_worst, "code_error_lsb")[0], 2.5, places=3)

    def test_differing_decisions(self):
        status, stdout = run(codes(repeat="01111001111"))
        self.assertEqual(status, 0)
        self.assertEqual(figures(stdout, "decisions_differing"), [2])

    def test_frame_memory(self):
        # 0.05 LSB between the frames, either one the higher; a factor of 2 would read 0.1 or 0.025
        for residues in ((-9.5, -9.45), (-9.45, -9.5)):
            status, stdout = run(codes(), log=measures(residues=residues))
            self.assertEqual(status, 0, stdout)
            self.assertAlmostEqual(figures(stdout, "frame_memory_lsb")[0], 0.05, places=4)
        status, stdout = run(codes(), log=measures(residues=(-9.5, -9.3)))
        self.assertAlmostEqual(figures(stdout, "frame_memory_lsb")[0], 0.2, places=4)

    def test_residue_and_attenuation(self):
        status, stdout = run(codes(), log=measures(attenuation=0.9))
        self.assertEqual(status, 0, stdout)
        self.assertAlmostEqual(figures(stdout, "top_attenuation")[0], 0.9, places=4)
        self.assertIn("residue -9.5000 LSB", stdout)

    def test_worst_repeat_in_both_orders(self):
        for repeats in (("01111000010", "01111011111"), ("01111011111", "01111000010")):
            text = codes(repeat=repeats[0]) + \
                "sample at edge 250\ncode 512 at 15635.000\nconvert decisions 10000000000 at edge 250\n" + \
                f"background d1 plate {FIRST_PLATE} sum 0 decisions {repeats[1]} at edge 266\n"
            levels = LEVELS + "15603.75 15666.25 1.2\n"
            log = measures(starts=(63, 96, 137, 169, 245), delays=(312.8,) * 5, residues=(-9.5, -9.5, -9.5),
                           frames=(84, 190, 266))
            text = text.replace("start at edge 169\n", "start at edge 169\nstart at edge 245\n")
            status, stdout = run(text, levels=levels, starts=5, log=log)
            self.assertEqual(status, 0, stdout)
            self.assertEqual(figures(stdout, "decisions_differing"), [3])

    def test_latency_of_each_start(self):
        # A fall 62.5 ns late is 6 cycles, 40 ns late is still nearer 6, and 20 ns late nearer 5
        status, stdout = run(codes(), log=measures(delays=(312.8, 375.3, 352.5, 332.5)))
        self.assertEqual(status, 0, stdout)
        self.assertEqual(figures(stdout, "latency_cycles"), [5, 6, 6, 5])
        self.assertEqual(figures(stdout, "latency_ns"), [312.8, 375.3, 352.5, 332.5])
        status, stdout = run(codes(), log=measures(delays=(250.3, 312.8, 312.8, 312.8)))
        self.assertEqual(figures(stdout, "latency_cycles"), [4, 5, 5, 5])


class BadRuns(unittest.TestCase):
    def test_missing_or_extra_start_fails(self):
        self.assertNotEqual(run(codes(starts=(63, 96, 137)))[0], 0)
        self.assertNotEqual(run(codes(), starts=5)[0], 0)
        self.assertNotEqual(run(codes(starts=(63, 64, 96, 137, 169)), starts=5)[0], 0)

    def test_missing_tsw_fall_fails(self):
        log = measures().replace("tsw_delay_137", "no_delay")
        status, stdout = run(codes(), log=log)
        self.assertNotEqual(status, 0)
        self.assertNotIn("latency_cycles", stdout)
        failed = measures().replace("tsw_delay_137          =  3.128000e-07 targ=  1e-06 trig=  1e-06",
                                    "Error: measure  tsw_delay_137  trig(TARG) : out of interval")
        self.assertNotEqual(run(codes(), log=failed)[0], 0)

    def test_measure_at_an_edge_without_start_fails(self):
        log = measures() + "tsw_delay_64 = 3.128e-07\n"
        self.assertNotEqual(run(codes(), log=log)[0], 0)

    def test_garbled_or_repeated_measures_fail(self):
        for log in (measures().replace("3.128000e-07", "nan", 1), measures().replace("3.128000e-07", "x", 1),
                    measures() + "top_p_85 = 0.9\n", measures() + "top_p_100 = 0.9\n"):
            self.assertNotEqual(run(codes(), log=log)[0], 0, log)

    def test_missing_top_plate_measure_fails(self):
        log = "".join(line + "\n" for line in measures().splitlines() if not line.startswith("top_n_192"))
        self.assertNotEqual(run(codes(), log=log)[0], 0)
        self.assertNotEqual(run(codes(), log="")[0], 0)

    def test_decision_read_off_its_edge_fails(self):
        late = measures().replace(top_lines(191, -9.5)[0], top_lines(191, -9.5, late_ns=62.5)[0])
        self.assertNotEqual(run(codes(), log=late)[0], 0)

    def test_swapped_top_plates_fail(self):
        log = measures().replace("top_p_", "top_x_").replace("top_n_", "top_p_").replace("top_x_", "top_n_")
        self.assertNotEqual(run(codes(), log=log)[0], 0)

    def test_repeat_after_less_than_0_9_of_full_scale_fails(self):
        self.assertNotEqual(run(codes(), levels=LEVELS.replace("1.1414062", "1.0781250"))[0], 0)
        self.assertEqual(run(codes(values=(970, 387, 631, 21)), levels=LEVELS.replace("1.1414062", "1.0804688"))[0], 0)

    def test_readback_that_differs_fails(self):
        self.assertNotEqual(run(codes(readback={**WRITTEN, 5: 18414}))[0], 0)
        self.assertNotEqual(run(codes(readback={k: v for k, v in WRITTEN.items() if k != 11}))[0], 0)
        self.assertNotEqual(run(codes(readback={**WRITTEN, 12: 0}))[0], 0)
        self.assertNotEqual(run(codes(readback={}))[0], 0)

    def test_register_file_must_match(self):
        self.assertNotEqual(run(codes(registers=8))[0], 0)
        self.assertNotEqual(run(codes(register_file="tests/cases/triggered_registers.txt"))[0], 0)
        self.assertNotEqual(run(codes().replace(codes().splitlines()[0] + "\n", ""))[0], 0)
        self.assertNotEqual(run(codes(), registers=REGISTERS + "5 18414\n")[0], 0)
        self.assertNotEqual(run(codes(), registers=REGISTERS.replace("5 21486", "5 twenty"))[0], 0)

    def test_missing_conversion_fails(self):
        text = codes().replace("code 631 at 8885.000\n", "")
        self.assertNotEqual(run(text)[0], 0)
        self.assertNotEqual(run(codes().replace("sample at edge 142\n", ""))[0], 0)
        self.assertNotEqual(run(codes().replace(f"convert decisions {CONVERSIONS[2]} at edge 142\n", ""))[0], 0)
        self.assertNotEqual(run(codes().replace("decisions 10100100010 at edge 142", "decisions 10100100010 at edge 143"))[0], 0)

    def test_missing_pair_frame_fails(self):
        self.assertNotEqual(run("".join(line + "\n" for line in codes().splitlines() if "background d2" not in line))[0], 0)
        self.assertNotEqual(run(codes(), pairs=2)[0], 0)

    def test_pair_not_across_a_conversion_fails(self):
        text = codes().replace("sample at edge 101\n", "").replace("code 387 at 6322.500\n", "")
        text = text.replace(f"convert decisions {CONVERSIONS[1]} at edge 101\n", "").replace("start at edge 96\n", "")
        log = measures(starts=(63, 137, 169), delays=(312.8,) * 3)
        self.assertNotEqual(run(text, levels=LEVELS.replace("6291.25 6353.75 -0.3\n", ""), starts=3, log=log)[0], 0)

    def test_repeat_missing_or_not_after_a_conversion_fails(self):
        self.assertNotEqual(run(codes(repeat_edge=206))[0], 0)
        text = "".join(line + "\n" for line in codes().splitlines() if "at edge 190" not in line)
        self.assertNotEqual(run(text)[0], 0)

    def test_repeats_after_conversions_of_one_sign_fail(self):
        text = codes(values=(21, 387, 631, 21), conversions=[CONVERSIONS[3]] + CONVERSIONS[1:])
        self.assertNotEqual(run(text, levels=LEVELS.replace("1.1414062", "-1.14375"))[0], 0)

    def test_garbled_lines_fail(self):
        garbled = [
            codes().replace(f"decisions {FIRST_DECISIONS} at edge 84", "decisions 0111100001 at edge 84"),
            codes().replace("start at edge 96", "start at edge x"),
            codes().replace("sample at edge 101", "sampled at edge 101"),
            codes().replace(f"sum {FIRST_SUM:.4f}", "sum nan", 1),
            codes().replace(f"plate {SECOND_PLATE}", "plate 0111100000"),
            codes().replace("register 4 reads 9207", "register 4 reads -9207"),
            codes().replace(f"convert decisions {CONVERSIONS[0]}", "convert decisions 1111101010"),
            codes() + "error: cannot read tests/cases/triggered_registers.txt\n",
            codes() + "d1 plate 0111100001 sum -9.5000\n",
        ]
        for text in garbled:
            self.assertNotEqual(run(text)[0], 0, text)

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/triggered_error.py"), "--levels", "/nonexistent/levels.txt",
                               "--starts", "4", "--pairs", "1", "--registers", "/nonexistent/registers.txt",
                               "--measures", "/nonexistent/run.log", "/nonexistent/codes.txt"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("code_error_lsb", done.stdout)
        self.assertNotEqual(run("")[0], 0)
        self.assertNotEqual(run(codes(), registers="")[0], 0)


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
