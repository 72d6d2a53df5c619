import os
import stat
import subprocess
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "bench_cost.sh"

# stand-in for signoff: burns about 3 s of CPU and holds about 300 MB for the known bench,
# and fails like a sign-off error for any other name
STUB = """#!/bin/sh
case $3 in
  known) exec python3 -c "
import time
block = bytearray(300 * 1024 * 1024)
for index in range(0, len(block), 4096):
    block[index] = 1
start = time.process_time()
while time.process_time() - start < 3.0:
    pass
" ;;
  *) echo "SIGNOFF ERROR: no bench $3" >&2; exit 2 ;;
esac
"""


def run(jobs):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        stub = folder / "bin" / "signoff"
        stub.parent.mkdir()
        stub.write_text(STUB)
        stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
        job_list = folder / "jobs.txt"
        if jobs is not None:
            job_list.write_text(jobs)
        environment = dict(os.environ, PATH=f"{stub.parent}:{os.environ['PATH']}",
                           JOB_LIST=str(job_list), JOBS="2")
        result = subprocess.run(["sh", str(SCRIPT), str(folder / "costs")], env=environment,
                                capture_output=True, text=True)
        table = (folder / "costs" / "costs.txt")
        return result.returncode, table.read_text() if table.exists() else "", result.stderr


def row(table, bench):
    for line in table.splitlines():
        if line.split()[0] == bench:
            return line.split()
    raise AssertionError(f"no row for {bench} in\n{table}")


class BenchCost(unittest.TestCase):
    def test_known_run(self):
        status, table, _ = run("known tt_1v80_27c\n")
        self.assertEqual(status, 0)
        fields = row(table, "known")
        cpu_min, peak_gb = float(fields[3]), float(fields[4])
        self.assertAlmostEqual(cpu_min, 0.05, delta=0.02)
        self.assertAlmostEqual(peak_gb, 0.30, delta=0.08)

    def test_order_and_options(self):
        status, table, _ = run("known ss_1v62_m40c --at vdd=1.8\nknown ff_1v98_125c --samples 2\n")
        self.assertEqual(status, 0)
        lines = table.splitlines()[1:]
        self.assertEqual([line.split()[1] for line in lines], ["ss_1v62_m40c", "ff_1v98_125c"])
        self.assertEqual([line.split()[2] for line in lines], ["vdd=1.8", "samples=2"])

    def test_signoff_error_fails(self):
        status, table, errors = run("known tt_1v80_27c\nnokit_bench tt_1v80_27c\n")
        self.assertEqual(status, 1)
        self.assertIn("exit=2", row(table, "nokit_bench")[-1])
        self.assertIn("gave no cost", errors)

    def test_missing_list_fails(self):
        status, _, errors = run(None)
        self.assertNotEqual(status, 0)
        self.assertIn("no job list", errors)


if __name__ == "__main__":
    unittest.main()
