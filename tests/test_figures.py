# ----------------------------------------------------------------------------
# test_figures.py   known answers for the testbench figure code
# ----------------------------------------------------------------------------

import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import figures  # noqa: E402

FIGURES = os.path.join(os.path.dirname(__file__), "..", "tb", "figures.py")


def loop_rows(gain, poles, sign=1.0):
    rows = []
    for index in range(401):
        frequency = 10 ** (2 + 8 * index / 400)
        value = sign * gain
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        rows.append([frequency, value.real, value.imag])
    return rows


def two_pole_margin(gain, p1, p2):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / ((1 + 1j * middle / p1) * (1 + 1j * middle / p2))
        low, high = (middle, high) if abs(value) > 1 else (low, middle)
    value = gain / ((1 + 1j * low / p1) * (1 + 1j * low / p2))
    return 180 + math.degrees(cmath.phase(value))


def write(rows, header="x y"):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(f" {header}\n")
    for row in rows:
        handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    handle.close()
    return handle.name


class PhaseMargin(unittest.TestCase):

    def test_two_poles(self):
        rows = loop_rows(1000, [1e3, 1e6])
        self.assertAlmostEqual(figures.phase_margin(rows), two_pole_margin(1000, 1e3, 1e6), delta=0.3)

    def test_second_pole_near_crossover(self):
        rows = loop_rows(1000, [1e3, 2e5])
        expected = two_pole_margin(1000, 1e3, 2e5)
        self.assertLess(expected, 50)
        self.assertAlmostEqual(figures.phase_margin(rows), expected, delta=0.3)

    def test_positive_feedback_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.phase_margin(loop_rows(1000, [1e3, 1e6], sign=-1.0))

    def test_sweep_from_integrating_region(self):
        # an integrator to 10 Hz and a pole at 100 MHz, swept from 300 kHz
        rows = [row for row in loop_rows(1e5, [10, 1e8]) if row[0] >= 3e5]
        self.assertLess(math.degrees(math.atan2(rows[0][2], rows[0][1])), -90)
        expected = two_pole_margin(1e5, 10, 1e8)
        self.assertAlmostEqual(figures.phase_margin(rows, start_phase=-90), expected, delta=0.3)

    def test_sweep_from_integrating_region_positive_feedback_fails(self):
        rows = [row for row in loop_rows(1e5, [10, 1e8], sign=-1.0) if row[0] >= 3e5]
        with self.assertRaises(figures.FigureError):
            figures.phase_margin(rows, start_phase=-90)

    def test_garbled_start_phase_fails(self):
        path = write(loop_rows(1000, [1e3, 1e6]), "frequency real imag")
        result = subprocess.run([sys.executable, FIGURES, "margin", "m", path + "@minus90"],
                                capture_output=True, text=True)
        os.unlink(path)
        self.assertNotEqual(result.returncode, 0)

    def test_no_crossing_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.phase_margin(loop_rows(0.5, [1e3]))


class Steps(unittest.TestCase):

    def test_ratios(self):
        rows = [[0, 0.0], [1, 1.0], [2, 2.5], [3, 3.0]]
        low, high, step = figures.step_ratios(rows)
        self.assertAlmostEqual(step, 1.0)
        self.assertAlmostEqual(low, 0.5)
        self.assertAlmostEqual(high, 1.5)

    def test_order_of_rows(self):
        rows = [[3, 3.0], [2, 2.5], [1, 1.0], [0, 0.0]]
        self.assertEqual(figures.step_ratios(rows)[:2], (0.5, 1.5))

    def test_falling_current_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.step_ratios([[0, 3.0], [1, 2.0], [2, 1.0]])


def load_record(first_dip, second_dip):
    """No load at 1.400 V, 5 mA at 1.395 V; two rises, one release."""
    rows = []
    for index in range(4001):
        time = index * 2e-9
        level = 1.400 if time < 2.01e-6 or 5.01e-6 <= time < 6.01e-6 else 1.395
        ripple = 0.002 if level == 1.400 else 0.003
        value = level + ripple * math.sin(2 * math.pi * 10e6 * time)
        for rise, dip in ((2e-6, first_dip), (6e-6, second_dip)):
            if rise <= time < rise + 100e-9:
                value -= dip * math.sin(math.pi * (time - rise) / 100e-9)
        if 5.01e-6 <= time < 5.51e-6:
            value += 0.050 * (1 - (time - 5.01e-6) / 0.5e-6)
        current = 5e-3 if 2e-6 <= time < 5e-6 or time >= 6e-6 else 0.0
        rows.append([time, value, current])
    return rows


class LoadStep(unittest.TestCase):

    def check(self, first, second):
        result = figures.load_step(load_record(first, second), [2e-6, 6e-6], [5e-6], 1.4)
        self.assertAlmostEqual(result["undershoot_mv"], 1e3 * max(first, second) + 5, delta=1.0)
        self.assertAlmostEqual(result["undershoot_first_mv"], 1e3 * first + 5, delta=1.0)
        self.assertAlmostEqual(result["undershoot_release_mv"], 1e3 * second + 5, delta=1.0)
        self.assertAlmostEqual(result["ripple_light_mvpp"], 4.0, delta=0.1)
        self.assertAlmostEqual(result["ripple_heavy_mvpp"], 6.0, delta=0.1)
        self.assertAlmostEqual(result["error_mv"], 5.0, delta=0.1)
        self.assertAlmostEqual(result["iload_ma"], 5.0, delta=0.01)
        self.assertAlmostEqual(result["overshoot_mv"], 50 + 5 + 2 * math.sin(0.2 * math.pi), delta=0.2)
        self.assertAlmostEqual(result["recovery_us"], 0.01 + 0.5 * 40 / 50, delta=0.02)
        self.assertAlmostEqual(result["ring_mvpp"], 6.0, delta=0.3)
        self.assertAlmostEqual(result["settle_mv"], 8.0, delta=0.1)

    def test_worst_is_second(self):
        self.check(0.080, 0.120)

    def test_worst_is_first(self):
        self.check(0.120, 0.080)

    def test_no_recovery_is_left_out(self):
        rows = load_record(0.1, 0.1)
        for row in rows:
            if 5.01e-6 <= row[0] <= 6.0001e-6:
                row[1] += 0.050
        result = figures.load_step(rows, [2e-6, 6e-6], [5e-6], 1.4)
        self.assertNotIn("recovery_us", result)
        self.assertIn("undershoot_mv", result)

    def test_window_outside_record_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.load_step(load_record(0.1, 0.1), [0.5e-6, 6e-6], [9e-6], 1.4)


def ripple_record(amplitudes, edges, stop, bursts=(), level=1.4):
    """10 MHz ripple whose amplitude changes at each edge, with optional
    (start, stop, frequency, amplitude) bursts added."""
    rows = []
    for index in range(int(round(stop / 1e-9)) + 1):
        time = index * 1e-9
        part = sum(1 for edge in edges if time >= edge)
        value = level + amplitudes[part] * math.sin(2 * math.pi * 10e6 * time)
        for start, end, frequency, amplitude in bursts:
            if start <= time < end:
                value += amplitude * math.sin(2 * math.pi * frequency * (time - start))
        rows.append([time, value, 0.0])
    return rows


class Ring(unittest.TestCase):

    def test_steady_ripple(self):
        rows = ripple_record([0.002, 0.002, 0.002], [1e-6, 2e-6], 3e-6)
        self.assertAlmostEqual(figures.ring(rows, [1e-6, 2e-6]), 0.004, delta=0.0002)

    def test_worst_interval_in_either_order(self):
        rows = ripple_record([0.0, 0.001, 0.003], [1e-6, 2e-6], 3e-6)
        self.assertAlmostEqual(figures.ring(rows, [1e-6, 2e-6]), 0.006, delta=0.0003)
        rows = ripple_record([0.0, 0.003, 0.001], [1e-6, 2e-6], 3e-6)
        self.assertAlmostEqual(figures.ring(rows, [1e-6, 2e-6]), 0.006, delta=0.0003)

    def test_burst_is_caught(self):
        burst = (1.5e-6, 1.7e-6, 45e6, 0.020)
        rows = ripple_record([0.0, 0.001, 0.001], [1e-6, 2e-6], 3e-6, bursts=[burst])
        self.assertGreater(figures.ring(rows, [1e-6, 2e-6]), 0.035)

    def test_first_200_ns_are_left_out(self):
        dip = (1e-6, 1.15e-6, 3.3e6, -0.100)
        rows = ripple_record([0.0, 0.001, 0.001], [1e-6, 2e-6], 3e-6, bursts=[dip])
        self.assertAlmostEqual(figures.ring(rows, [1e-6, 2e-6]), 0.002, delta=0.0002)

    def test_slow_drift_is_not_ring(self):
        rows = ripple_record([0.0, 0.0], [1e-6], 3e-6)
        for row in rows:
            row[1] += 0.020 * row[0] / 3e-6
        self.assertLess(figures.ring(rows, [1e-6]), 0.0002)

    def test_edge_outside_record_fails(self):
        rows = ripple_record([0.001, 0.001], [1e-6], 2e-6)
        with self.assertRaises(figures.FigureError):
            figures.ring(rows, [1e-6, 2.5e-6])
        with self.assertRaises(figures.FigureError):
            figures.ring(rows, [])

    def test_no_room_fails(self):
        rows = ripple_record([0.001, 0.001], [1.95e-6], 2e-6)
        with self.assertRaises(figures.FigureError):
            figures.ring(rows, [1.95e-6])


class Settle(unittest.TestCase):

    def record(self, offsets, edges, stop):
        rows = []
        for index in range(int(round(stop / 1e-9)) + 1):
            time = index * 1e-9
            part = sum(1 for edge in edges if time >= edge)
            rows.append([time, 1.4 + offsets[part], 0.0])
        return rows

    def test_known_offset(self):
        rows = self.record([0.0, -0.012, 0.004], [1e-6, 3e-6], 5e-6)
        self.assertAlmostEqual(figures.settle_error(rows, [1e-6, 3e-6], 1.4), 0.012, delta=1e-6)
        rows = self.record([0.0, 0.004, -0.012], [1e-6, 3e-6], 5e-6)
        self.assertAlmostEqual(figures.settle_error(rows, [1e-6, 3e-6], 1.4), 0.012, delta=1e-6)

    def test_first_microsecond_is_left_out(self):
        rows = self.record([0.0, 0.003], [1e-6], 3e-6)
        for row in rows:
            if 1e-6 <= row[0] < 1.9e-6:
                row[1] -= 0.080
        self.assertAlmostEqual(figures.settle_error(rows, [1e-6], 1.4), 0.003, delta=1e-6)
        for row in rows:
            if 2.1e-6 <= row[0] < 2.2e-6:
                row[1] += 0.030
        self.assertAlmostEqual(figures.settle_error(rows, [1e-6], 1.4), 0.033, delta=1e-6)

    def test_short_interval_is_skipped(self):
        rows = self.record([0.0, 0.050, 0.002], [1e-6, 1.3e-6], 3e-6)
        self.assertAlmostEqual(figures.settle_error(rows, [1e-6, 1.3e-6], 1.4), 0.002, delta=1e-6)

    def test_no_window_fails(self):
        rows = self.record([0.0, 0.0], [1e-6], 1.5e-6)
        with self.assertRaises(figures.FigureError):
            figures.settle_error(rows, [1e-6], 1.4)


class Wake(unittest.TestCase):

    def record(self, dip=0.100, overshoot=0.060):
        rows = []
        for index in range(5001):
            time = index * 1e-9
            value = 1.4 - 0.002 * (time < 2e-6)
            if 2e-6 <= time < 2.1e-6:
                value -= dip * math.sin(math.pi * (time - 2e-6) / 100e-9)
            if 4e-6 <= time < 4.12e-6:
                value += overshoot * math.sin(math.pi * (time - 4e-6) / 120e-9)
            current = 5e-3 if 2e-6 <= time < 4.0005e-6 else 0.0
            rows.append([time, value, current])
        return rows

    def test_known_figures(self):
        result = figures.wake(self.record(), 2e-6, 4e-6, 1.4)
        self.assertAlmostEqual(result["undershoot_mv"], 98.0, delta=0.5)
        self.assertAlmostEqual(result["overshoot_mv"], 60.0, delta=0.5)
        self.assertAlmostEqual(result["iload_ma"], 5.0, delta=0.01)
        self.assertLess(result["ring_mvpp"], 0.5)
        self.assertAlmostEqual(result["settle_mv"], 0.0, delta=0.01)

    def test_swapped_edges_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.wake(self.record(), 4e-6, 2e-6, 1.4)

    def test_cli_missing_file_fails(self):
        result = subprocess.run([sys.executable, FIGURES, "wake", "/nonexistent/wake.txt", "2e-6", "4e-6"],
                                capture_output=True, text=True, env={**os.environ, "SIGNOFF_VREF": "1.4"})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_cli_garbled_time_fails(self):
        path = write(self.record())
        result = subprocess.run([sys.executable, FIGURES, "wake", path, "2u", "4e-6"],
                                capture_output=True, text=True, env={**os.environ, "SIGNOFF_VREF": "1.4"})
        self.assertNotEqual(result.returncode, 0)


class Startup(unittest.TestCase):

    def record(self, en_rises=True):
        rows = []
        for index in range(4001):
            time = index * 1e-9
            en = 1.8 if (time >= 0.5e-6) == en_rises else 0.0
            vout = 1.4 * (1 - math.exp(-(time - 0.5e-6) / 0.2e-6)) if time >= 0.5e-6 else 0.0
            rows.append([time, vout, en])
        return rows

    def test_known_settling(self):
        expected = 0.2e-6 * math.log(1 / 0.02)
        settle = figures.enable_settle(self.record(), 1.8)
        self.assertAlmostEqual(settle / expected, 1.0, delta=0.01)

    def test_falling_enable_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.enable_settle(self.record(en_rises=False), 1.8)


class Accuracy(unittest.TestCase):

    def test_worst_window(self):
        rows = [[t * 1e-8, 1.41 if t < 100 else 1.38] for t in range(201)]
        self.assertAlmostEqual(figures.worst_error(rows, [(0.1e-6, 0.9e-6), (1.1e-6, 1.9e-6)], 1.4), 0.02)
        rows = [[t * 1e-8, 1.38 if t < 100 else 1.41] for t in range(201)]
        self.assertAlmostEqual(figures.worst_error(rows, [(0.1e-6, 0.9e-6), (1.1e-6, 1.9e-6)], 1.4), 0.02)


class Rejection(unittest.TestCase):

    def test_tenth(self):
        rows = []
        for index in range(5001):
            time = index * 1e-9
            supply = 1.8 + 0.025 * math.sin(2 * math.pi * 1e6 * time)
            output = 1.4 + 0.0025 * math.sin(2 * math.pi * 1e6 * time + 1.0)
            rows.append([time, output, supply])
        self.assertAlmostEqual(figures.rejection_db(rows, 1e6, 0.5e-6, 4.5e-6), -20.0, delta=0.05)


class Tables(unittest.TestCase):

    def run_cli(self, *arguments):
        return subprocess.run([sys.executable, FIGURES, *arguments], capture_output=True, text=True)

    def test_missing_file_fails(self):
        result = self.run_cli("steps", "/nonexistent/array_steps.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_garbled_line_fails(self):
        path = write([[0, 0.0], [1, 1.0]])
        with open(path, "a") as handle:
            handle.write("2 oops\n")
        result = self.run_cli("steps", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_wrong_width_fails(self):
        path = write([[0, 0.0, 1.0], [1, 1.0, 1.0]])
        with self.assertRaises(figures.FigureError):
            figures.read_table(path, 2)

    def test_cli_prints_steps(self):
        path = write([[0, 0.0], [1, 1e-3], [2, 2e-3]])
        result = self.run_cli("steps", path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("step_min_ratio = 1.0000", result.stdout)

    def code_steps(self, coarse, codes):
        """Printed ratios of a 64-code array of 1 uA fine units and `coarse` uA coarse units."""
        rows = [[code, 1e-6 * (coarse * (code // 16) + code % 16)] for code in codes]
        result = self.run_cli("code_steps", write(rows))
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout, (3 * coarse + 15) / 63

    def test_cli_code_steps_carry(self):
        # each carry adds 2.4 fine steps
        printed, mean = self.code_steps(17.4, range(64))
        self.assertIn(f"code_step_min_ratio = {1 / mean:.4f}", printed)
        self.assertIn(f"code_step_max_ratio = {2.4 / mean:.4f}", printed)

    def test_cli_code_steps_borrow_order(self):
        # each carry falls by 0.2, rows given backwards
        printed, mean = self.code_steps(14.8, range(63, -1, -1))
        self.assertIn(f"code_step_min_ratio = {-0.2 / mean:.4f}", printed)
        self.assertIn(f"code_step_max_ratio = {1 / mean:.4f}", printed)

    def test_cli_code_steps_garbled_fails(self):
        path = write([[0, 0.0], [1, 1e-6]])
        with open(path, "a") as handle:
            handle.write("2 1e-6 3e-6\n")
        result = self.run_cli("code_steps", path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_unknown_command_fails(self):
        self.assertNotEqual(self.run_cli("nothing", "x").returncode, 0)


if __name__ == "__main__":
    unittest.main()
