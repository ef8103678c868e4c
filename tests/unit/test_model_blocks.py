"""Short tests of model/model_blocks.py, without ngspice."""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import model_blocks  # noqa: E402
from model_blocks import BlockRunError  # noqa: E402

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
tau_0p3 = 5.3012345678e+00
noise_lsb = 1.1002196028e-01
offset_lsb = -5.157111082e-01
vdda#branch                       -8.2923e-05
"""

# Weights of the design units 0.66 1 2 3 6 12 24 45 86 162, which sum to 341.66
UNITS = [0.66, 1, 2, 3, 6, 12, 24, 45, 86, 162]


def weight_figures(prefix, scale=1.0):
    return {f"{prefix}{k}_lsb": 512 * unit / 341.66 * scale for k, unit in enumerate(UNITS)}


CORE = """\
* analog top
.include sar_cdac.spice
.subckt sar_ctlbuf in out vdda vssa drive=1
xn1 out in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sar_ctlbuf
.subckt sar_core vinp vinn vcm vdda vssa
xbuf_trk trk trk_a vdda vssa sar_ctlbuf drive=8
xdac_p top_p bot_p0 bot_p1 bot_p2 bot_p3 bot_p4 bot_p5 bot_p6 bot_p7 bot_p8 bot_p9 vssa sar_cdac
xdac_n top_n bot_n0 bot_n1 bot_n2 bot_n3 bot_n4 bot_n5 bot_n6 bot_n7 bot_n8 bot_n9 vssa sar_cdac
{drivers}
xtsw_p top_p vcm tsw_a vdda vssa sar_topsw
xtsw_n top_n vcm tsw_a vdda vssa sar_topsw
xcmp top_n top_p cmp_clk_a cmp nbias vdda vssa sar_comparator
xbias bias_en_a nbias vdda vssa sar_bias
.ends sar_core
"""


def driver(side, k, vcm="vcm"):
    return (f"xdrv_{side}{k} bot_{side}{k} vin{side} vrefp {vcm} vrefn trk_a up dn vdda vssa sar_bpdrv\n"
            f"+ units={UNITS[k]}")


def core(skip=None, vcm="vcm"):
    drivers = [driver(side, k, vcm) for side in "pn" for k in range(10) if (side, k) != skip]
    return CORE.format(drivers="\n".join(drivers))


class Figures(unittest.TestCase):
    def test_known_values(self):
        figures = model_blocks.read_figures(LOG, ["noise_lsb", "offset_lsb", "tau_0p3"])
        self.assertEqual(figures, {"noise_lsb": 0.11002196028, "offset_lsb": -0.5157111082,
                                   "tau_0p3": 5.3012345678})

    def test_missing_figure_raises(self):
        with self.assertRaisesRegex(BlockRunError, "offset_lsb"):
            model_blocks.read_figures(LOG.replace("offset_lsb", "offset_mv"), ["noise_lsb", "offset_lsb"])

    def test_empty_log_raises(self):
        with self.assertRaises(BlockRunError):
            model_blocks.read_figures("", ["noise_lsb"])

    def test_garbled_value_raises(self):
        with self.assertRaisesRegex(BlockRunError, "not a number"):
            model_blocks.read_figures(LOG.replace("1.1002196028e-01", "1.10021q-01"), ["noise_lsb"])

    def test_nan_raises(self):
        with self.assertRaises(BlockRunError):
            model_blocks.read_figures(LOG.replace("1.1002196028e-01", "nan"), ["noise_lsb"])

    def test_two_values_raise(self):
        with self.assertRaisesRegex(BlockRunError, "twice"):
            model_blocks.read_figures(LOG + "noise_lsb = 2.2e-01\n", ["noise_lsb"])


class Weights(unittest.TestCase):
    def test_design_weights_pass(self):
        weights = model_blocks.check_weights(weight_figures("w"), "w")
        self.assertAlmostEqual(weights[9], 242.7677, places=3)
        self.assertAlmostEqual(weights[0], 0.98906, places=4)

    def test_doubled_weights_raise(self):
        with self.assertRaises(BlockRunError):
            model_blocks.check_weights(weight_figures("w", 2.0), "w")

    def test_negative_weight_raises(self):
        figures = weight_figures("wp")
        figures["wp0_lsb"], figures["wp1_lsb"] = -figures["wp0_lsb"], figures["wp1_lsb"] + 2 * figures["wp0_lsb"]
        with self.assertRaises(BlockRunError):
            model_blocks.check_weights(figures, "wp")


class Netlists(unittest.TestCase):
    def test_flat_core(self):
        text = model_blocks.flat_core(core())
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt sar_ctlbuf in out vdda vssa drive=1")
        self.assertIn("rcm_p3 cm_p3 vcm 1m", lines)
        self.assertIn("rcm_n9 cm_n9 vcm 1m", lines)
        self.assertIn("xdrv_n9 bot_n9 vinn vrefp cm_n9 vrefn trk_a up dn vdda vssa sar_bpdrv units=162", lines)
        names = [line.split()[0] for line in lines if line.startswith("x") and "sar_" in line]
        self.assertEqual(names[:len(model_blocks.WEIGHTS_ORDER)], model_blocks.WEIGHTS_ORDER)
        self.assertEqual(names[-1], "xbuf_trk")

    def test_flat_core_of_the_project(self):
        text = model_blocks.flat_core((ROOT / "spice/sar_core.spice").read_text())
        self.assertEqual(text.count(" vcm 1m\n"), 20)
        self.assertNotIn(".include", text)

    def test_missing_driver_raises(self):
        with self.assertRaisesRegex(BlockRunError, "19 drivers"):
            model_blocks.flat_core(core(skip=("n", 4)))

    def test_driver_without_vcm_raises(self):
        with self.assertRaisesRegex(BlockRunError, "fourth pin"):
            model_blocks.flat_core(core(vcm="vcm_far"))

    def test_unfinished_subcircuit_raises(self):
        with self.assertRaisesRegex(BlockRunError, "sar_core"):
            model_blocks.flat_core(core().replace(".ends sar_core", ""))

    def test_cell_includes_dropped(self):
        bench = "* title\n.include ../spice/sar_cdac.spice\n.include other.inc\nr1 a 0 1k\n.end\n"
        self.assertEqual(model_blocks.without_cell_includes(bench), ".include other.inc\nr1 a 0 1k\n.end\n")

    def test_kit_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            library = pathlib.Path(folder) / "cells.spice"
            library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB n\n.ends\n"
                               ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 X A VGND VNB n\n.ends\n")
            text = model_blocks.kit_cells("xload out 0 0 vddd vddd outb sky130_fd_sc_hd__inv_1\n", library)
            self.assertIn("sky130_fd_sc_hd__inv_1", text)
            self.assertNotIn("buf_1", text)
            with self.assertRaises(BlockRunError):
                model_blocks.kit_cells("x1 a 0 0 v v b sky130_fd_sc_hd__buf_8\n", library)

    def test_header_at_another_temperature(self):
        header = "* tt\n.lib models tt\n.option seed=2\n.temp 27\n.param vdd=1.8\n"
        self.assertEqual(model_blocks.header_at(header, 125), "* tt\n.lib models tt\n.option seed=2\n.temp 125\n.param vdd=1.8\n")
        self.assertIn(".temp -40\n", model_blocks.header_at(header.replace("27", "125"), -40))

    def test_header_without_one_temperature_fails(self):
        for header in ("* tt\n.param vdd=1.8\n", "* tt\n.temp 27\n.temp 27\n"):
            with self.assertRaisesRegex(BlockRunError, ".temp"):
                model_blocks.header_at(header, 125)

    def test_point_needs_signoff(self):
        with self.assertRaisesRegex(BlockRunError, "SIGNOFF_HEADER"):
            model_blocks.Point({"SIGNOFF_DIR": "/tmp", "PDK_ROOT": "/tmp"})


if __name__ == "__main__":
    unittest.main()
