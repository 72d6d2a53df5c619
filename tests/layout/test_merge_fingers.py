import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import merge_fingers  # noqa: E402

FINGERS = """.subckt unit T1 top G VSS
X0 T1 g top VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X1 top g T1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.7 ps=5 w=5 l=0.15
X2 T1 g top VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.2 ps=2 w=2 l=0.5
X3 top bot sky130_fd_pr__cap_mim_m3_1 l=173 w=173
Cw1 top VSS 2.8e-14
.ends
"""


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


class MergeFingers(unittest.TestCase):
    def test_fingers_of_one_device_merge(self):
        text, before, after = merge_fingers.merge(FINGERS)
        self.assertEqual((before, after), (4, 3))
        merged = devices(text)[0]
        values = dict(word.split("=") for word in merged[6:])
        self.assertEqual(merged[1:6], ["T1", "g", "top", "VSS", "sky130_fd_pr__nfet_01v8_lvt"])
        self.assertAlmostEqual(float(values["w"]), 10.0)
        self.assertEqual(values["nf"], "2")
        # the second finger runs the other way, so its source area is drain area here
        self.assertAlmostEqual(float(values["ad"]), 0.725 + 0.7)
        self.assertAlmostEqual(float(values["as"]), 1.45 + 0.3)
        self.assertAlmostEqual(float(values["pd"]), 5.29 + 5)
        self.assertAlmostEqual(float(values["ps"]), 10.58 + 2)

    def test_other_length_and_other_lines_stay(self):
        text, _, _ = merge_fingers.merge(FINGERS)
        names = [words[0] for words in devices(text)]
        self.assertEqual(names, ["X0", "X2", "X3"])
        self.assertIn("Cw1 top VSS 2.8e-14", text)
        self.assertIn(".ends", text)

    def test_garbled_input_fails(self):
        for text in ("", "X0 a b c d sky130_fd_pr__nfet_01v8 w=1\n",
                     ".subckt u a\nX0 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=x l=0.15\n.ends",
                     ".subckt u a\nX0 a b c sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=0.15\n.ends",
                     ".subckt u a\nX0 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 l=0.15\n.ends"):
            with self.assertRaises(merge_fingers.MergeError):
                merge_fingers.merge(text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(merge_fingers.main([str(Path(folder) / "none.spice"), str(Path(folder) / "out")]), 1)


if __name__ == "__main__":
    unittest.main()
