"""The committed generated files equal what their generators write now."""

import pathlib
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


if __name__ == "__main__":
    unittest.main()
