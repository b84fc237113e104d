"""Short tests of the column measurements: known answers, both orders, broken input."""
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import column_post  # noqa: E402
from measure import (LSB, MeasureError, assemble_code, average_power, code_error, crossings,  # noqa: E402
                     decision, lock_statistics, read_wrdata, trial_codes, value_at, windows, worst)


def ideal_decisions(x, threshold=0.1, offset_high=0.0, offset_low=0.0):
    """Seven 1.5-bit decisions of an ideal cyclic conversion of x (volts, differential), then the last bit at zero."""
    decisions = []
    residue = x
    for _ in range(7):
        d = int(residue > threshold + offset_high) + int(residue > -threshold + offset_low) - 1
        decisions.append(d)
        residue = 2 * residue - 0.4 * d
    return decisions + [int(residue > 0)]


def ideal_code(cds):
    """Code of an ideal 8-bit converter of CDS: transitions on whole LSBs."""
    return max(0, min(255, math.floor(cds / LSB)))


def convert(x, *offsets):
    decisions = ideal_decisions(x, 0.1, *offsets)
    return assemble_code(decisions[:7], decisions[7])


class CodeAssembly(unittest.TestCase):
    def test_known_codes(self):
        print("code assembly: known answers")
        self.assertEqual(assemble_code([1, 0, 0, 0, 0, 0, 0], 0), 64)
        self.assertEqual(assemble_code([-1, 0, 0, 0, 0, 0, 0], 0), 192)
        self.assertEqual(assemble_code([0] * 7, 0), 128)
        self.assertEqual(assemble_code([0] * 7, 1), 127)
        self.assertEqual(assemble_code([0, 0, 0, 0, 0, 0, 1], 0), 127)
        self.assertEqual(assemble_code([0, 0, 0, 0, 0, 0, -1], 1), 128)

    def test_order_matters(self):
        self.assertNotEqual(assemble_code([1, 0, 0, 0, 0, 0, 0], 0), assemble_code([0, 0, 0, 0, 0, 0, 1], 0))

    def test_clips(self):
        self.assertEqual(assemble_code([1] * 7, 1), 0)
        self.assertEqual(assemble_code([-1] * 7, 0), 255)

    def test_fine_sweep_matches_ideal_converter(self):
        print("code assembly: fine sweep of CDS against an ideal converter")
        # 4096 points a full scale, off the LSB grid, so every transition is crossed
        for k in range(4096):
            cds = (k + 0.37) * 0.8 / 4096
            self.assertEqual(convert(0.4 - cds), ideal_code(cds), cds)

    def test_transitions_on_whole_lsbs(self):
        # just above and below a whole LSB of CDS the code must change
        for code in (1, 77, 128, 200, 254):
            self.assertEqual(convert(0.4 - (code + 0.01) * LSB), code)
            self.assertEqual(convert(0.4 - (code - 0.01) * LSB), code - 1)

    def test_sweep_with_comparator_offsets(self):
        print("code assembly: fine sweep with sub-ADC offsets of 30 mV")
        # redundancy takes the offsets; only the last residue, up to 0.46 V, leaves 0.15 LSB more
        for offsets in ((0.03, -0.03), (-0.03, 0.03), (0.03, 0.03)):
            for k in range(1024):
                cds = (k + 0.37) * 0.8 / 1024
                error = code_error(convert(0.4 - cds, *offsets), 0.95, 0.95 - cds)
                self.assertLessEqual(error, 0.65, (cds, offsets))

    def test_bad_decisions_fail(self):
        with self.assertRaises(MeasureError):
            assemble_code([1, 0, 0], 0)
        with self.assertRaises(MeasureError):
            assemble_code([2, 0, 0, 0, 0, 0, 0], 0)
        with self.assertRaises(MeasureError):
            assemble_code([0] * 7, -1)
        with self.assertRaises(MeasureError):
            assemble_code([0] * 8, 0)

    def test_decision_bits(self):
        self.assertEqual(decision(True, True), 1)
        self.assertEqual(decision(False, True), 0)
        self.assertEqual(decision(False, False), -1)
        self.assertEqual(decision(True, False), 0)


class CodeError(unittest.TestCase):
    def test_known_error(self):
        self.assertAlmostEqual(code_error(64, 0.95, 0.75), 0.5, places=9)
        self.assertAlmostEqual(code_error(64, 0.95, 0.95 - 64.5 * LSB), 0.0, places=9)

    def test_swapped_levels_are_large(self):
        self.assertGreater(code_error(64, 0.75, 0.95), 100)

    def test_worst_in_both_orders(self):
        self.assertEqual(worst([0.2, -0.7, 0.5]), 0.7)
        self.assertEqual(worst([0.5, -0.7, 0.2]), 0.7)
        self.assertEqual(worst([-0.7, 0.2]), 0.7)
        with self.assertRaises(MeasureError):
            worst([])


class Waveforms(unittest.TestCase):
    def test_crossings_direction(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 0.0, 1.0]
        self.assertEqual(crossings(time, values, 0.5, rising=True), [0.5, 2.5])
        self.assertEqual(crossings(time, values, 0.5, rising=False), [1.5])

    def test_value_at(self):
        self.assertAlmostEqual(value_at([0.0, 2.0], [0.0, 4.0], 0.5), 1.0)
        with self.assertRaises(MeasureError):
            value_at([0.0, 2.0], [0.0, 4.0], 3.0)

    def test_windows(self):
        time = [0, 1, 2, 3, 4, 5, 6]
        values = [0, 1, 1, 0, 0, 1, 1]
        self.assertEqual(windows(time, values, 0.5), [(0.5, 2.5)])


class Power(unittest.TestCase):
    def test_constant_current(self):
        time = [0.0, 1e-6, 2e-6, 3e-6]
        sources = {"vdd": (1.2, [1e-6] * 4)}
        self.assertAlmostEqual(average_power(time, sources, 0.0, 3e-6), 1.2e-6, places=12)

    def test_window_excludes_outside(self):
        time = [0.0, 1e-6, 1e-6 + 1e-12, 3e-6]
        sources = {"vdd": (1.2, [5e-6, 5e-6, 1e-6, 1e-6])}
        self.assertAlmostEqual(average_power(time, sources, 1.5e-6, 3e-6), 1.2e-6, places=12)

    def test_sources_add(self):
        time = [0.0, 1.0]
        sources = {"a": (1.0, [2.0, 2.0]), "b": (0.5, [-2.0, -2.0])}
        self.assertAlmostEqual(average_power(time, sources, 0.0, 1.0), 3.0)

    def test_broken_input(self):
        with self.assertRaises(MeasureError):
            average_power([0.0, 1.0], {"a": (1.0, [1.0])}, 0.0, 1.0)
        with self.assertRaises(MeasureError):
            average_power([0.0, 1.0], {"a": (1.0, [1.0, 1.0])}, 1.0, 0.0)


class LockStatistics(unittest.TestCase):
    def test_known_lock(self):
        codes = [96, 80, 72, 68, 70, 71, 70, 72, 71]
        locked = [False, False, False, False, False, True, True, True, True]
        self.assertEqual(lock_statistics(codes, locked), (6, 71, 1))

    def test_excursion_both_signs(self):
        self.assertEqual(lock_statistics([64, 64, 62, 65], [False, True, True, True])[2], 2)
        self.assertEqual(lock_statistics([64, 64, 65, 62], [False, True, True, True])[2], 2)

    def test_no_lock_fails(self):
        with self.assertRaises(MeasureError):
            lock_statistics([64, 96], [False, False])
        with self.assertRaises(MeasureError):
            lock_statistics([], [])


def synthetic_trials(codes, lock_after):
    """A calibration record: one filter clock a trial, code bits settling 20 ns after it."""
    data = {name: [] for name in ["time", "v(tclk_a)", "v(locked_a)"] + [f"v(c{k})" for k in range(7)]}
    step = 10e-9
    for n in range(len(codes) * 238 + 50):
        t = n * step
        trial, tick = divmod(n, 238)
        data["time"].append(t)
        data["v(tclk_a)"].append(1.2 if 210 <= tick < 220 else 0.0)
        current = codes[trial] if tick >= 212 else (codes[trial - 1] if trial else 64)
        if trial >= len(codes):
            current = codes[-1]
        for bit in range(7):
            data[f"v(c{bit})"].append(1.2 if (current >> bit) & 1 else 0.0)
        data["v(locked_a)"].append(1.2 if trial >= lock_after - 1 and tick >= 212 or trial >= lock_after else 0.0)
    return data


class TrialCodes(unittest.TestCase):
    def test_reads_codes_msb_first(self):
        print("calibration record: codes and lock flags after each trial")
        codes = [96, 80, 72, 68, 70, 71, 70, 71, 72, 71]
        codes_read, locked = trial_codes(synthetic_trials(codes, 6), 0.6)
        self.assertEqual(codes_read, codes)
        self.assertEqual(locked.index(True), 5)
        self.assertEqual(lock_statistics(codes_read, locked), (6, 71, 1))

    def test_single_bit_codes(self):
        codes_read, _ = trial_codes(synthetic_trials([64, 1], 1), 0.6)
        self.assertEqual(codes_read, [64, 1])

    def test_column_calibration_figures(self):
        print("column calibration: lock without enough trials for the dither, then with")
        short = synthetic_trials([96, 80, 72, 68, 70, 71, 70, 72, 71], 6)
        self.assertEqual(column_post.calibration(short, 0.6), (6, 71, None))
        long = synthetic_trials([96, 80, 72, 68, 70, 71, 70, 72, 71, 70, 71, 71, 73, 71], 6)
        self.assertEqual(column_post.calibration(long, 0.6), (6, 71, 2))

    def test_missing_vector_fails(self):
        data = synthetic_trials([64, 96], 1)
        del data["v(c3)"]
        with self.assertRaises(KeyError):
            trial_codes(data, 0.6)


class Records(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
        data = read_wrdata(path, ["v(a)"])
        self.assertEqual(data["v(b)"], [2.0, 4.0])

    def test_missing_and_garbled(self):
        print("records: missing file, missing vector, garbled line")
        with self.assertRaises(MeasureError):
            read_wrdata("/nonexistent/column.dat", [])
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(" time v(a)\n 0 1\n"), ["v(b)"])
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(" time v(a)\n 0 1\n 1e-9 x\n"), ["v(a)"])
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(" time v(a)\n 0 1\n 1e-9\n"), ["v(a)"])
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(""), [])


def synthetic_column(cds_values, vdd=1.2, swap_edges=False):
    """An ideal column record in the bench's format: 16 rows, ideal decisions."""
    step = 1e-9
    events = {name: [] for name in column_post.NAMES}
    time = []
    start = 5e-6
    rows = []
    for k, cds in enumerate(cds_values):
        rows.append((start + k * column_post.ROW_LENGTH, cds, ideal_decisions(0.4 - cds)))
    stop = start + len(cds_values) * column_post.ROW_LENGTH + 1e-6
    count = int(stop / step)
    for n in range(count):
        t = n * step
        time.append(t)
        row = None
        for row_start, cds, decisions in rows:
            if row_start <= t < row_start + column_post.ROW_LENGTH:
                row = (row_start, cds, decisions)
        values = dict.fromkeys(column_post.NAMES, 0.0)
        if row:
            row_start, cds, decisions = row
            local = t - row_start
            values["v(cds)"] = vdd if local < 0.89e-6 else 0.0
            reset_open, signal_open = (0.88e-6, 0.35e-6) if swap_edges else (0.35e-6, 0.88e-6)
            values["v(xcol.topan)"] = vdd if local < reset_open else 0.0
            values["v(xcol.topap)"] = vdd if 0.45e-6 <= local < signal_open or (swap_edges and local < signal_open) else 0.0
            values["v(col)"] = 0.95 if local < 0.4e-6 else 0.95 - cds
            if local >= 0.9e-6:
                cycle = int((local - 0.9e-6) / 340e-9)
                inside = local - 0.9e-6 - cycle * 340e-9
                values["v(first)"] = vdd if cycle == 0 else 0.0
                values["v(xcol.stb)"] = vdd if inside > 200e-9 else 0.0
                latched = decisions[cycle] if inside > 210e-9 else (decisions[cycle - 1] if cycle else 0)
                values["v(dech)"] = vdd if latched == 1 else 0.0
                values["v(decl)"] = vdd if latched >= 0 else 0.0
        values["v(done)"] = 1.2 if t > stop - 0.5e-6 else 0.0
        values["i(vvdd)"] = -5e-6
        for name in column_post.NAMES:
            events[name].append(values[name])
    events["time"] = time
    return events


class ColumnDecode(unittest.TestCase):
    def test_ramp_decodes(self):
        print("column decode: synthetic 16-row ramp")
        # levels off the LSB grid, so the ideal code is not a tie
        cds_values = [0.0261 + 0.05 * k for k in range(16)]
        data = synthetic_column(cds_values)
        rows, results = column_post.convert(data, 0.6)
        self.assertEqual(len(results), 16)
        for (code, reset_level, signal_level, _), cds in zip(results, cds_values):
            self.assertAlmostEqual(reset_level - signal_level, cds, places=6)
            self.assertEqual(code, ideal_code(cds))
        self.assertAlmostEqual(column_post.power(data, 1.2, rows[0][0], rows[-1][1]), 6e-6, places=9)

    def test_swapped_edges_fail(self):
        cds_values = [0.025 + 0.05 * k for k in range(16)]
        data = synthetic_column(cds_values, swap_edges=True)
        try:
            rows, results = column_post.convert(data, 0.6)
        except MeasureError:
            return
        errors = [code_error(code, r, s) for code, r, s, _ in results]
        self.assertGreater(max(errors), 1.0)

    def test_missing_row_fails(self):
        data = synthetic_column([0.025 + 0.05 * k for k in range(15)])
        with self.assertRaises(MeasureError):
            column_post.convert(data, 0.6)


if __name__ == "__main__":
    unittest.main()
