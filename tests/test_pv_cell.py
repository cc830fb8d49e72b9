"""Tests of the bench's PV cell (benches/pv_cell.spice) in restarted segments."""

import os
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CELL = os.path.join(HERE, "..", "benches", "pv_cell.spice")

DECK = """* pv_cell in a segment restarted at {shift} s, short-circuited
.include {cell}
.param tshift = {shift}
xcell n 0 pv_cell voc=1.1 isc=10u ton={{1m - tshift}}
vshort n 0 0
.control
set num_threads=1
tran 1u 2m
meas tran iph find i(vshort) at=1m
echo "iph = $&iph"
.endc
.end
"""


def short_circuit_current(shift):
    """Photocurrent 1 ms into a segment that starts at shift seconds, in amperes."""
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "cell.sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(shift=shift, cell=os.path.abspath(CELL)))
        run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                             cwd=folder, timeout=60)
    lines = [line for line in run.stdout.splitlines() if line.startswith("iph = ")]
    if run.returncode != 0 or len(lines) != 1:
        raise AssertionError(f"ngspice failed at shift {shift}:\n{run.stdout}\n{run.stderr}")
    # ngspice only warns about a PWL source whose time points go backwards, and then runs it
    if "non-increasing PWL" in run.stdout + run.stderr:
        raise AssertionError(f"the photocurrent's time points go backwards at shift {shift}")
    return float(lines[0].split("=")[1])


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class RestartedCell(unittest.TestCase):

    def test_late_segment_carries_the_photocurrent(self):
        early = short_circuit_current(0.3)
        late = short_circuit_current(1.2)
        # the short-circuit current flows out of the cell, into vshort's positive node
        self.assertAlmostEqual(abs(early), 10e-6, delta=0.05e-6)
        self.assertAlmostEqual(late, early, delta=1e-12)

    def test_dark_before_the_light(self):
        # a segment that starts before the light has no photocurrent yet
        self.assertAlmostEqual(short_circuit_current(-0.5), 0.0, delta=1e-12)
