import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_wrong  # noqa: E402
from logic_compare import OUTPUTS  # noqa: E402

# two codes with different decodings, every other code all zero
DECODED = {
    (3, 5): "11100100001010000000011010011010000",
    (5, 3): "00000000000000000000000000000000100",
}


def table_text(decoded=DECODED):
    rows = []
    for code in range(64):
        p, q = code >> 3, code & 7
        rows.append(f"{p} {q} {decoded.get((p, q), '0' * len(OUTPUTS))}")
    return "\n".join(rows) + "\n"


def dump_text(bits):
    header = ["$timescale 1 fs $end"]
    body = ["$dumpvars"]
    for index, (name, value) in enumerate(bits.items()):
        code = chr(33 + index)
        header.append(f"$var wire 1 {code} xdut.xlogic.{name}_d $end")
        body.append(f"{value}{code}")
    return "\n".join(header + ["$enddefinitions $end"] + body + ["$end", "#1000", ""])


def run(files, *options):
    with tempfile.TemporaryDirectory() as folder:
        paths = {}
        for name, text in files.items():
            paths[name] = Path(folder) / name
            if text is not None:
                paths[name].write_text(text)
        argv = ["--code", str(paths["code"]), "--table", str(paths["table"]), *options]
        if "vcd" in files:
            argv += ["--vcd", str(paths["vcd"])]
        if "levels" in files:
            argv += ["--levels", str(paths["levels"])]
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = logic_wrong.main(argv)
        return status, output.getvalue(), errors.getvalue()


def bits_of(code):
    return dict(zip(OUTPUTS, DECODED[code]))


class Dump(unittest.TestCase):
    def test_matching_outputs(self):
        status, output, _ = run({"code": "3 5\n", "table": table_text(), "vcd": dump_text(bits_of((3, 5)))})
        self.assertEqual(status, 0)
        self.assertIn("wrong_outputs = 0", output)

    def test_one_flipped_and_one_unknown(self):
        bits = bits_of((3, 5))
        bits["en_s2"] = "0"
        bits["mode"] = "x"
        status, output, _ = run({"code": "3 5\n", "table": table_text(), "vcd": dump_text(bits)})
        self.assertEqual(status, 0)
        self.assertIn("wrong_outputs = 2", output)
        self.assertIn("en_s2", output)

    def test_swapped_code(self):
        # the outputs of 3/5 read against the decoding of 5/3, and the other way round
        status, output, _ = run({"code": "5 3\n", "table": table_text(), "vcd": dump_text(bits_of((3, 5)))})
        self.assertEqual(status, 0)
        self.assertIn("wrong_outputs = 13", output)
        status, output, _ = run({"code": "3 5\n", "table": table_text(), "vcd": dump_text(bits_of((5, 3)))})
        self.assertIn("wrong_outputs = 13", output)

    def test_floats_from_the_deck(self):
        status, output, _ = run({"code": "3.000000e+00 5.000000e+00\n", "table": table_text(),
                                 "vcd": dump_text(bits_of((3, 5)))})
        self.assertEqual(status, 0)
        self.assertIn("wrong_outputs = 0", output)

    def test_ignored_taps(self):
        bits = bits_of((3, 5))
        bits["tap0"] = "1"
        status, output, _ = run({"code": "3 5\n", "table": table_text(), "vcd": dump_text(bits)},
                                "--ignore", "tap0,tap1")
        self.assertIn("wrong_outputs = 0", output)
        status, output, _ = run({"code": "3 5\n", "table": table_text(), "vcd": dump_text(bits)})
        self.assertIn("wrong_outputs = 1", output)

    def test_missing_output_fails(self):
        bits = bits_of((3, 5))
        del bits["byp"]
        status, _, errors = run({"code": "3 5\n", "table": table_text(), "vcd": dump_text(bits)})
        self.assertEqual(status, 1)
        self.assertIn("byp", errors)

    def test_missing_or_garbled_code_fails(self):
        for text in (None, "", "3\n", "3 five\n", "3.5 5\n", "9 5\n"):
            status, _, _ = run({"code": text, "table": table_text(), "vcd": dump_text(bits_of((3, 5)))})
            self.assertEqual(status, 1, text)

    def test_missing_dump_fails(self):
        status, _, _ = run({"code": "3 5\n", "table": table_text(), "vcd": None})
        self.assertEqual(status, 1)

    def test_unknown_ignore_name_fails(self):
        status, _, _ = run({"code": "3 5\n", "table": table_text(), "vcd": dump_text(bits_of((3, 5)))},
                           "--ignore", "tapx")
        self.assertEqual(status, 1)


class Levels(unittest.TestCase):
    def levels_text(self, bits, vdd=1.8, changes=None):
        lines = [f"vdd = {vdd}"]
        for name, bit in bits.items():
            level = vdd * 0.98 if bit == "1" else 0.02
            if changes and name in changes:
                level = changes[name]
            lines.append(f"{name} = {level}")
        return "\n".join(lines) + "\n"

    def test_matching_levels(self):
        status, output, _ = run({"code": "3 5\n", "table": table_text(),
                                 "levels": self.levels_text(bits_of((3, 5)))})
        self.assertEqual(status, 0)
        self.assertIn("wrong_outputs = 0", output)

    def test_array_never_enabled(self):
        # every output at 0 V is a known level, yet six enables and selects are wrong at 3/5
        bits = {name: "0" for name in OUTPUTS}
        status, output, _ = run({"code": "3 5\n", "table": table_text(), "levels": self.levels_text(bits)})
        self.assertEqual(status, 0)
        self.assertIn(f"wrong_outputs = {DECODED[3, 5].count('1')}", output)

    def test_level_between_the_bands(self):
        status, output, _ = run({"code": "3 5\n", "table": table_text(),
                                 "levels": self.levels_text(bits_of((3, 5)), changes={"en_s2": 0.9})})
        self.assertIn("wrong_outputs = 1", output)

    def test_missing_supply_fails(self):
        text = self.levels_text(bits_of((3, 5))).replace("vdd = 1.8\n", "")
        status, _, _ = run({"code": "3 5\n", "table": table_text(), "levels": text})
        self.assertEqual(status, 1)

    def test_garbled_level_fails(self):
        text = self.levels_text(bits_of((3, 5))).replace("en_s1 = ", "en_s1 = volts")
        status, _, _ = run({"code": "3 5\n", "table": table_text(), "levels": text})
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
