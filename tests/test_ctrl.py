# ----------------------------------------------------------------------------
# test_ctrl.py   controller RTL in Icarus from random states
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "amaldo_ctrl.sv")
BENCH = os.path.join(ROOT, "tests", "ctrl_random_tb.sv")
RAW_REGISTER = os.path.join(ROOT, "tests", "cases", "ctrl_raw_register.patch")
EARLY_DEEP = os.path.join(ROOT, "tests", "cases", "ctrl_early_deep.patch")

CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                     "sky130_fd_sc_hd", "verilog")
CELL_MODELS = [os.path.join(CELLS, "primitives.v"), os.path.join(CELLS, "sky130_fd_sc_hd.v")]

RUNS = 200

# The bench ends itself after a fixed number of cycles; this only stops a
# simulator that hangs.
WALL_LIMIT_S = 600


def run_bench(rtl, folder):
    """Compile and run the bench around one RTL file; its figures as a dict."""
    binary = os.path.join(folder, "bench.vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "ctrl_random_tb",
         "-o", binary, BENCH, rtl] + CELL_MODELS,
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise AssertionError("iverilog failed:\n" + compiled.stderr)
    simulated = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True,
                               timeout=WALL_LIMIT_S, cwd=folder)
    if simulated.returncode != 0:
        raise AssertionError("vvp failed:\n" + simulated.stdout + simulated.stderr)
    return parse(simulated.stdout), simulated.stdout


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    for name in ("runs", "cycles", "settled_by", "failures", "unknowns"):
        if name not in figures:
            raise AssertionError(f"the bench printed no {name}:\n{text}")
    return figures


class RandomStates(unittest.TestCase):

    def setUp(self):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                self.fail(f"{tool} is not installed")
        for path in CELL_MODELS:
            if not os.path.isfile(path):
                self.fail(f"{path}: no such file")
        self.folder = tempfile.mkdtemp(prefix="ctrl_")

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def test_every_state_drains(self):
        figures, text = run_bench(RTL, self.folder)
        self.assertEqual(figures["runs"], RUNS)
        self.assertEqual(figures["unknowns"], 0, text)
        self.assertEqual(figures["failures"], 0, text)

    def patched_failures(self, patch):
        rtl = os.path.join(self.folder, "amaldo_ctrl.sv")
        shutil.copy(RTL, rtl)
        patched = subprocess.run(["patch", "--quiet", rtl, patch],
                                 capture_output=True, text=True)
        self.assertEqual(patched.returncode, 0, patched.stdout + patched.stderr)
        figures, _ = run_bench(rtl, self.folder)
        self.assertEqual(figures["runs"], RUNS)
        return figures["failures"]

    def test_bench_catches_raw_register(self):
        self.assertGreater(self.patched_failures(RAW_REGISTER), 0)

    def test_bench_catches_early_deep_walk(self):
        self.assertGreater(self.patched_failures(EARLY_DEEP), 0)


class Parser(unittest.TestCase):

    def test_figures(self):
        text = "runs = 200\ncycles = 400\nsettled_by = 49\nfailures = 3\nunknowns = 0\n"
        self.assertEqual(parse(text)["failures"], 3)

    def test_missing_figure_fails(self):
        with self.assertRaises(AssertionError):
            parse("runs = 200\ncycles = 400\nsettled_by = 49\nunknowns = 0\n")

    def test_garbled_figure_fails(self):
        with self.assertRaises(AssertionError):
            parse("runs = 200\ncycles = 400\nsettled_by = 49\nfailures = x\nunknowns = 0\n")


if __name__ == "__main__":
    unittest.main()
