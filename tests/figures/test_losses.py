import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import losses  # noqa: E402

ROW_3_5 = "11100100001010000000011010011010000"

PORTS = {"wr_power_unit": "T1 B1 T2 B2 GT1N GT1P GB1N GB1P GT2N GT2P GB2N GB2P VDD VSS".split(),
         "wr_ls_neg": "IN OUT VDD VSS VNEG".split()}


def table(rows):
    folder = tempfile.TemporaryDirectory()
    path = Path(folder.name) / "table.txt"
    path.write_text(rows)
    return folder, path


class Decoding(unittest.TestCase):
    def test_known_row(self):
        folder, path = table(f"3 4 {'0' * 35}\n3 5 {ROW_3_5}\n")
        with folder:
            levels = losses.read_decoding(path, 3, 5)
        self.assertEqual(levels["en_s2"], 1)
        self.assertEqual(levels["en_sx"], 0)
        self.assertEqual(levels["hp_vout"], 1)
        self.assertEqual(levels["hn_vout"], 0)
        self.assertEqual(levels["hn_out1"], 1)

    def test_missing_or_garbled_fails(self):
        for rows in (f"3 4 {ROW_3_5}\n", f"3 5 {ROW_3_5[:-1]}\n", f"3 5 {ROW_3_5[:-1]}2\n"):
            folder, path = table(rows)
            with folder, self.assertRaises(losses.LossError):
                losses.read_decoding(path, 3, 5)
        with self.assertRaises(losses.LossError):
            losses.read_decoding(Path("/nonexistent/table.txt"), 3, 5)


class Measures(unittest.TestCase):
    def test_known_values(self):
        text = "t_start             =  1.200000e-06\np_vdd = -2.5e-05 from= 1e-06 to= 2e-06\n"
        values = losses.read_measures(text, ["t_start", "p_vdd"])
        self.assertEqual(values, {"t_start": 1.2e-06, "p_vdd": -2.5e-05})

    def test_optional_failure_left_out(self):
        text = "Error: measure  last_0  when(WHEN) : out of interval\nfirst_0 = 3e-6\nfirst_1 = 1e-6\nlast_1 = 2e-6\n"
        values = losses.read_measures(text, ["first_0", "last_0", "first_1", "last_1"], optional=["first_0", "last_0"])
        self.assertEqual(values, {"first_0": 3e-6, "first_1": 1e-6, "last_1": 2e-6})
        with self.assertRaises(losses.LossError):
            losses.read_measures(text, ["first_1", "last_1", "last_2"], optional=["last_0"])

    def test_failed_missing_or_garbled_fails(self):
        for text in ("meas tran p_vdd avg x from=1 to=2 failed!\np_vdd = 3\n",
                     "t_start = 1e-6\n",
                     "p_vdd = nan\nt_start = 1\n",
                     "p_vdd = abc\nt_start = 1\n"):
            with self.assertRaises(losses.LossError):
                losses.read_measures(text, ["p_vdd", "t_start"])


class Energies(unittest.TestCase):
    def test_gate_energy_known_answer(self):
        self.assertAlmostEqual(losses.energy_per_period(100e-6, 10e-6, 5e6), 18e-12, delta=1e-18)

    def test_static_above_clocked_fails(self):
        self.assertAlmostEqual(losses.energy_per_period(10e-6, 10e-6, 5e6), 0.0)
        with self.assertRaises(losses.LossError):
            losses.energy_per_period(10e-6, 100e-6, 5e6)
        with self.assertRaises(losses.LossError):
            losses.energy_per_period(100e-6, 10e-6, 0)

    def test_plate_energy_known_answer(self):
        self.assertAlmostEqual(losses.plate_energy(540e-15, 0.6), 194.4e-15, delta=1e-20)
        self.assertAlmostEqual(losses.plate_energy(540e-15, -0.6), 194.4e-15, delta=1e-20)


class Interpolation(unittest.TestCase):
    def test_either_order(self):
        rising = [(2e6, 10e-6), (6e6, 30e-6), (4e6, 20e-6)]
        self.assertAlmostEqual(losses.interpolate(rising, 5e6), 25e-6)
        self.assertAlmostEqual(losses.interpolate(list(reversed(rising)), 3e6), 15e-6)
        falling = [(1.0, 5.0), (2.0, 1.0)]
        self.assertAlmostEqual(losses.interpolate(falling, 1.25), 4.0)

    def test_outside_fails(self):
        with self.assertRaises(losses.LossError):
            losses.interpolate([(2e6, 1.0), (4e6, 2.0)], 5e6)


class Netlists(unittest.TestCase):
    def test_supply_ports_renamed(self):
        array = ("XUS2a0 X2 VOUT VOUT OUT1 A B C D E F G H VDD VSS wr_power_unit\n"
                 "XUNMa0 VOUT VSS VDD NM A B C D E F G H VDD VSS wr_power_unit\n"
                 "XLNSXaT1 IN OUT VDD VSS VNEG wr_ls_neg\n")
        self.assertEqual(losses.role_lines(array, "s2", PORTS),
                         ["XUS2a0 X2 VOUT VOUT OUT1 A B C D E F G H VDD_S2 VSS wr_power_unit"])
        self.assertEqual(losses.role_lines(array, "nm", PORTS),
                         ["XUNMa0 VOUT VSS VDD NM A B C D E F G H VDD_NM VSS wr_power_unit"])
        self.assertEqual(losses.role_lines(array, "sx", PORTS), ["XLNSXaT1 IN OUT VDD_SX VSS VNEG_SX wr_ls_neg"])

    def test_bad_instances_fail(self):
        for array in ("XUS2a0 X2 VOUT VDD VSS wr_power_unit\n", "XUS2a0 X2 VOUT wr_other\n", "XUS1a0 A wr_ls_neg\n"):
            with self.assertRaises(losses.LossError):
                losses.role_lines(array, "s2", PORTS)

    def test_ports_and_capacitors(self):
        netlist = (".subckt wr_power_unit T1 B1\n+ VDD VSS\nCw1 VSS bot 400f\nCw2 bot VDD 60f\n"
                   "Cw3 bot top 4p\nCw4 T1 bot 20f\nCw5 top VSS 30f\n.ends\n"
                   ".subckt other A\nC1 top A 1p\n.ends\n")
        self.assertEqual(losses.subckt_ports(netlist)["wr_power_unit"], ["T1", "B1", "VDD", "VSS"])
        self.assertAlmostEqual(losses.plate_capacitance(netlist, "wr_power_unit", "bot", ["VSS", "VDD"]), 460e-15)
        self.assertAlmostEqual(losses.plate_capacitance(netlist, "wr_power_unit", "BOT", ["vss"]), 400e-15)
        self.assertAlmostEqual(losses.plate_capacitance(netlist, "wr_power_unit", "top", ["VSS", "VDD"]), 30e-15)
        with self.assertRaises(losses.LossError):
            losses.plate_capacitance(netlist, "other", "top", ["VSS"])
        with self.assertRaises(losses.LossError):
            losses.plate_capacitance(netlist, "missing", "top", ["VSS"])

    def test_spice_values(self):
        self.assertAlmostEqual(losses.spice_value("540f"), 540e-15)
        self.assertAlmostEqual(losses.spice_value("2meg"), 2e6)
        self.assertAlmostEqual(losses.spice_value("1.5m"), 1.5e-3)
        with self.assertRaises(losses.LossError):
            losses.spice_value("abc")


if __name__ == "__main__":
    unittest.main()
