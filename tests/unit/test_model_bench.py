"""Short tests of model/model_bench.py: which points follow the offset to the other temperature."""

import pathlib
import sys
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402


class SecondOffset(unittest.TestCase):
    def test_nominal_point_and_first_three_samples(self):
        self.assertTrue(model_bench.second_offset_due(""))
        for seed in ("1", "2", "3"):
            self.assertTrue(model_bench.second_offset_due(seed))
        for seed in ("4", "10", "30"):
            self.assertFalse(model_bench.second_offset_due(seed))

    def test_samples_of_another_signoff_seed(self):
        # --seed 2 numbers the samples 20,001 on
        self.assertTrue(model_bench.second_offset_due("20003"))
        self.assertFalse(model_bench.second_offset_due("20004"))

    def test_garbled_seed_fails(self):
        for seed in ("abc", "0", "-2", "1.5"):
            with self.assertRaises(ValueError):
                model_bench.second_offset_due(seed)

    def test_other_end_of_the_range(self):
        self.assertEqual(model_bench.other_temperature(27), 125)
        self.assertEqual(model_bench.other_temperature(-40), 125)
        self.assertEqual(model_bench.other_temperature(125), -40)

    def test_rows_ask_where_the_bench_prints(self):
        # every row of the background offset figure is on the nominal point or on no more samples
        # than the bench follows
        rows = tomllib.loads((ROOT / "signoff/sar.toml").read_text())["spec"]
        chosen = [row for row in rows if row.get("figure") == "model.background_offset_error_lsb"]
        self.assertEqual(len(chosen), 2)
        self.assertEqual(sorted(row.get("samples", 0) for row in chosen), [0, model_bench.BACKGROUND_OFFSET_SAMPLES])


if __name__ == "__main__":
    unittest.main()
