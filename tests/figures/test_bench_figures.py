import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import bench_figures  # noqa: E402


def run_command(command, text, *options):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "values.txt"
        if text is not None:
            path.write_text(text)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = bench_figures.main([command, str(path), *options])
        return status, output.getvalue(), errors.getvalue()


def run(text):
    return run_command("settled-error", text)


def run_levels(text, outputs):
    return run_command("unknown-levels", text, "--outputs", str(outputs))


class UnknownLevels(unittest.TestCase):
    def test_known_levels(self):
        status, output, errors = run_levels("vdd = 1.8\na = 1.79\nb = 0.01\nc = 0.9\nd = 1.7\n", 4)
        self.assertEqual(status, 0)
        self.assertIn("unknown_outputs = 1", output)
        self.assertIn("c", errors)

    def test_edges_of_the_band(self):
        self.assertEqual(bench_figures.unknown_levels({"a": 0.17, "b": 0.19, "c": 1.61, "d": 1.63}, 1.8), ["b", "c"])

    def test_supply_scales_the_band(self):
        self.assertEqual(bench_figures.unknown_levels({"a": 0.5}, 1.0), ["a"])
        self.assertEqual(bench_figures.unknown_levels({"a": 0.5}, 9.0), [])

    def test_wrong_count_fails(self):
        status, output, _ = run_levels("vdd = 1.8\na = 1.8\n", 2)
        self.assertEqual(status, 1)
        self.assertNotIn("unknown_outputs", output)

    def test_missing_supply_or_file_fails(self):
        self.assertEqual(run_levels("a = 1.8\n", 1)[0], 1)
        self.assertEqual(run_levels(None, 1)[0], 1)
        self.assertEqual(run_levels("vdd = 1.8\na = high\n", 1)[0], 1)


class SettledError(unittest.TestCase):
    def test_worse_of_two_in_both_orders(self):
        self.assertEqual(bench_figures.settled_error(3.0, 1.5), 3.0)
        self.assertEqual(bench_figures.settled_error(1.5, 3.0), 3.0)

    def test_sign_is_kept(self):
        self.assertEqual(bench_figures.settled_error(-4.0, -3.0), -4.0)
        self.assertEqual(bench_figures.settled_error(-1.0, 0.5), -1.0)

    def test_disagreement_gives_no_figure(self):
        self.assertIsNone(bench_figures.settled_error(10.0, 7.9))
        self.assertIsNone(bench_figures.settled_error(-7.9, -10.0))
        self.assertEqual(bench_figures.settled_error(10.0, 8.0), 10.0)

    def test_known_file(self):
        status, output, _ = run("above_mv = 12.5\nbelow_mv = 11.0\n")
        self.assertEqual(status, 0)
        self.assertIn("err_mv = 12.500", output)
        self.assertIn("gap_mv = 1.500", output)

    def test_unsettled_file_fails(self):
        status, output, errors = run("above_mv = 40\nbelow_mv = -40\n")
        self.assertEqual(status, 1)
        self.assertNotIn("err_mv", output)
        self.assertIn("not settled", errors)

    def test_missing_file_fails(self):
        status, output, _ = run(None)
        self.assertEqual(status, 1)
        self.assertNotIn("err_mv", output)

    def test_missing_value_fails(self):
        status, output, errors = run("above_mv = 1.0\n")
        self.assertEqual(status, 1)
        self.assertIn("below_mv", errors)

    def test_garbled_value_fails(self):
        for text in ("above_mv = 1.0\nbelow_mv = nan\n", "above_mv = 1.0\nbelow_mv = x1\n",
                     "above_mv 1.0\nbelow_mv = 1.0\n", "above_mv = 1\nabove_mv = 2\nbelow_mv = 1\n"):
            status, output, _ = run(text)
            self.assertEqual(status, 1, text)
            self.assertNotIn("err_mv", output)


def pulse_level(time, rise, fall, edge=1e-9, high=1.8):
    """Level of a trapezoid that rises at rise and falls at fall, with linear edges."""
    if time <= rise:
        return 0.0
    if time <= rise + edge:
        return high*(time - rise)/edge
    if time <= fall:
        return high
    if time <= fall + edge:
        return high*(1 - (time - fall)/edge)
    return 0.0


def clock_level(time, first_rise, period):
    if time < first_rise:
        return 0.0
    phase = (time - first_rise) % period
    return pulse_level(phase, 0.0, period/2)


def enable_trace(release=0.32e-6, enable=1.801e-6, period=0.2e-6, inverted=False, stop=2.5e-6):
    lines = []
    for index in range(int(stop/0.5e-9) + 1):
        time = index*0.5e-9
        clock = clock_level(time, 0.2e-6, period)
        if inverted:
            clock = 1.8 - clock
        columns = (1.8, pulse_level(time, release, 1.0), clock, pulse_level(time, enable, 1.0))
        lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in columns))
    return "\n".join(lines) + "\n"


def run_clocks(text):
    return run_command("enable-clocks", text)


class EnableClocks(unittest.TestCase):

    def test_known_count(self):
        status, output, _ = run_clocks(enable_trace())
        self.assertEqual(status, 0)
        self.assertIn("enable_clocks = 8", output)

    def test_twice_the_clock_rate(self):
        status, output, _ = run_clocks(enable_trace(period=0.1e-6))
        self.assertEqual(status, 0)
        self.assertIn("enable_clocks = 15", output)

    def test_falling_edges_are_not_counted(self):
        status, output, _ = run_clocks(enable_trace(inverted=True))
        self.assertEqual(status, 0)
        self.assertIn("enable_clocks = 7", output)

    def test_enable_before_release_fails(self):
        status, output, errors = run_clocks(enable_trace(release=1.9e-6, enable=1.0e-6))
        self.assertEqual(status, 1)
        self.assertNotIn("enable_clocks", output)
        self.assertIn("before the reset releases", errors)

    def test_missing_edges_fail(self):
        for text in (enable_trace(release=3e-6), enable_trace(enable=3e-6)):
            status, output, _ = run_clocks(text)
            self.assertEqual(status, 1)
            self.assertNotIn("enable_clocks", output)

    def test_missing_or_garbled_file_fails(self):
        good = enable_trace().splitlines()
        for text in (None, "", "\n".join(good[:10] + ["0 1 2"] + good[10:]),
                     "\n".join(good[:10] + [good[10].replace("1.800000e+00", "x", 1)] + good[11:]),
                     "\n".join(good[:10] + [good[8]] + good[10:])):
            status, output, _ = run_clocks(text)
            self.assertEqual(status, 1)
            self.assertNotIn("enable_clocks", output)


if __name__ == "__main__":
    unittest.main()
