"""The committed generated files equal what their generators write now."""

import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]


class Generated(unittest.TestCase):
    def test_capacitor_array(self):
        with tempfile.TemporaryDirectory() as folder:
            target = pathlib.Path(folder) / "sar_cdac.spice"
            subprocess.run([sys.executable, str(ROOT / "scripts/gen_cdac.py"), str(target)], check=True)
            self.assertEqual(target.read_text(), (ROOT / "spice/sar_cdac.spice").read_text())

    def test_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "tests/cases").mkdir(parents=True)
            (folder / "benches").mkdir()
            subprocess.run([sys.executable, str(ROOT / "scripts/gen_levels.py")], check=True, cwd=folder)
            written = sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())
            self.assertTrue(written)
            for path in written:
                self.assertEqual((folder / path).read_text(), (ROOT / path).read_text(), str(path))

    def test_triggered_measures(self):
        # tsw after every start, and the comparator clock and both top plates at every decision read
        events = (ROOT / "tests/cases/triggered_events.txt").read_text().splitlines()
        starts = [line.split()[1] for line in events if line.startswith("start ")]
        decisions = [line.split()[1] for line in events if line.startswith("decision ")]
        measured = re.findall(r"(?m)^\.meas tran (\w+) ", (ROOT / "benches/triggered.inc").read_text())
        expected = [f"tsw_delay_{edge}" for edge in starts]
        expected += [f"{name}_{edge}" for edge in decisions for name in ("cmp_clk_rise", "top_p", "top_n")]
        self.assertEqual(len(starts), 4)
        self.assertEqual(len(decisions), 4)
        self.assertEqual(sorted(measured), sorted(expected))


if __name__ == "__main__":
    unittest.main()
