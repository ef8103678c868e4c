"""Short tests of scripts/run_times.py."""

import contextlib
import io
import os
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

import run_times  # noqa: E402


def write_run(folder, name, begun, ended):
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    folder.mkdir(parents=True, exist_ok=True)
    command.write_text("cd . && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (begun, begun))
    os.utime(log, (ended, ended))


class RunTimes(unittest.TestCase):

    def test_elapsed_and_start(self):
        with tempfile.TemporaryDirectory() as folder:
            out = pathlib.Path(folder) / "sar"
            write_run(out / "spec/convert/tt", "run", 1000, 1600)
            write_run(out / "spec/model/tt", "command", 1060, 1090)
            found = {name: (started, elapsed) for name, started, elapsed in run_times.runs([out])}
            self.assertEqual(found["sar/spec/convert/tt/run.log"], (0, 600))
            self.assertEqual(found["sar/spec/model/tt/command.log"], (60, 30))

    def test_longest_first_in_both_orders(self):
        short = ("a", 0, 30.0)
        long = ("b", 10, 600.0)
        self.assertEqual(run_times.longest([short, long], 1), [long])
        self.assertEqual(run_times.longest([long, short], 1), [long])
        self.assertEqual(run_times.longest([long, short], 5), [long, short])

    def test_log_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = pathlib.Path(folder) / "sar"
            write_run(out / "spec/convert/tt", "run", 1000, 1600)
            (out / "spec/convert/tt/run.log").unlink()
            with self.assertRaises(run_times.RunTimeError):
                run_times.runs([out])

    def test_log_older_than_command_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = pathlib.Path(folder) / "sar"
            write_run(out / "spec/convert/tt", "run", 1600, 1000)
            with self.assertRaises(run_times.RunTimeError):
                run_times.runs([out])

    def test_empty_or_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(run_times.RunTimeError):
                run_times.runs([pathlib.Path(folder)])
            with self.assertRaises(run_times.RunTimeError):
                run_times.runs([pathlib.Path(folder) / "absent"])
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(run_times.main([str(pathlib.Path(folder) / "absent")]), 1)


if __name__ == "__main__":
    unittest.main()
