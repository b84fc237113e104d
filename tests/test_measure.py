"""Short tests of the column measurements: known answers, both orders, broken input."""
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import calrange_post  # noqa: E402
import column_post  # noqa: E402
import column_steps_post  # noqa: E402
from measure import (LSB, MeasureError, assemble_code, average_power, check_residues, code_error,  # noqa: E402
                     crossings, decision, lock_statistics, read_wrdata, trial_codes, value_at, windows, worst)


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


def synthetic_held_trials(trials, edge=250e-9, trial_cycles=7, skip_edge=None, late=False):
    """A held-code record: back-to-back trials of (code, r(-), r(+)), the OTA output stepping at each reset.

    The differential output holds r(-) through cycle 3 and r(+) through cycle 6, and a wrong
    value in every other cycle, so a read in the wrong cycle shows.
    """
    step = 2e-9
    cycle = 340e-9
    first = 1e-6
    names = ["v(cal)", "v(xcol.stop)", "v(xcol.outp)", "v(xcol.outn)"] + [f"v(c{k})" for k in range(7)]
    data = {name: [] for name in ["time"] + names}
    stop = first + len(trials) * trial_cycles * cycle + 1e-6
    for n in range(int(stop / step)):
        t = n * step
        values = dict.fromkeys(names, 0.0)
        index = int((t - first) // (trial_cycles * cycle)) if t >= first else -1
        code = trials[min(max(index, 0), len(trials) - 1)][0]
        if 0 <= index < len(trials):
            values["v(cal)"] = 1.2
            local = (t - first) - index * trial_cycles * cycle
            number = int(local // cycle)
            inside = local - number * cycle
            values["v(xcol.stop)"] = 1.2 if inside > edge and (index, number) != skip_edge else 0.0
            # a DTC edge that runs past its cycle lands 4 ns into the next one
            if late:
                values["v(xcol.stop)"] = 1.2 if 4e-9 < inside < 300e-9 else 0.0
            _, minus, plus = trials[index]
            vod = {2: minus, 5: plus}.get(number, 0.3)
            values["v(xcol.outp)"] = 0.6 + vod / 2
            values["v(xcol.outn)"] = 0.6 - vod / 2
        for bit in range(7):
            values[f"v(c{bit})"] = 1.2 if (code >> bit) & 1 else 0.0
        data["time"].append(t)
        for name in names:
            data[name].append(values[name])
    return data


class HeldTrials(unittest.TestCase):
    def test_known_residues(self):
        print("held-code trials: r(+) - r(-) at codes 111 and 16")
        data = synthetic_held_trials([(111, 0.020, 0.050), (16, 0.050, 0.010)])
        trials = check_residues(data, 0.6)
        self.assertEqual([code for code, _ in trials], [111, 16])
        self.assertAlmostEqual(trials[0][1], 0.030, places=9)
        self.assertAlmostEqual(trials[1][1], -0.040, places=9)
        top, bottom = calrange_post.margins(trials)
        self.assertAlmostEqual(top, 0.030, places=9)
        self.assertAlmostEqual(bottom, 0.040, places=9)

    def test_edge_past_the_cycle_fails(self):
        print("held-code trials: DTC edges that run past their cycle")
        data = synthetic_held_trials([(111, 0.02, 0.05), (16, 0.05, 0.01)], late=True)
        with self.assertRaises(MeasureError):
            check_residues(data, 0.6)

    def test_codes_in_the_other_order_fail(self):
        trials = check_residues(synthetic_held_trials([(16, 0.050, 0.010), (111, 0.020, 0.050)]), 0.6)
        with self.assertRaises(MeasureError):
            calrange_post.margins(trials)

    def test_missing_edge_and_partial_trial_fail(self):
        print("held-code trials: a missing DTC edge and a cut trial")
        data = synthetic_held_trials([(111, 0.02, 0.05), (16, 0.05, 0.01)], skip_edge=(1, 5))
        with self.assertRaises(MeasureError):
            check_residues(data, 0.6)
        data = synthetic_held_trials([(111, 0.02, 0.05)], trial_cycles=5)
        with self.assertRaises(MeasureError):
            check_residues(data, 0.6)
        data = synthetic_held_trials([(111, 0.02, 0.05)])
        data["v(cal)"] = [0.0] * len(data["time"])
        with self.assertRaises(MeasureError):
            check_residues(data, 0.6)


def synthetic_column(cds_values, vdd=1.2, swap_edges=False, trial_before=True,
                     row_current=5e-6, trial_current=5e-6, pixel_current=0.0):
    """An ideal column record in the bench's format: a trial, 8 rows, a trial, 8 rows, ideal decisions.

    The 1.2 V supply draws row_current in the rows and trial_current in the trials; the
    pixel supply draws pixel_current in the rows.
    """
    step = 1e-9
    events = {name: [] for name in column_post.NAMES}
    time = []
    trial = column_post.TRIAL_LENGTH
    first = 5e-6
    start = first + trial
    rows = []
    trials = [(first, first + trial)] if trial_before else []
    row_start = start
    for k, cds in enumerate(cds_values):
        if k == 8:
            trials.append((row_start, row_start + trial))
            row_start += trial
        rows.append((row_start, cds, ideal_decisions(0.4 - cds)))
        row_start += column_post.ROW_LENGTH
    stop = row_start + 1e-6
    count = int(stop / step)
    for n in range(count):
        t = n * step
        time.append(t)
        row = None
        for begin, cds, decisions in rows:
            if begin <= t < begin + column_post.ROW_LENGTH:
                row = (begin, cds, decisions)
        in_trial = any(begin <= t < end for begin, end in trials)
        values = dict.fromkeys(column_post.NAMES, 0.0)
        if row:
            begin, cds, decisions = row
            local = t - begin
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
            values["i(vvpix)"] = -pixel_current
        values["v(cal)"] = vdd if in_trial else 0.0
        values["v(done)"] = 1.2 if t > stop - 0.5e-6 else 0.0
        values["i(vvdd)"] = -(trial_current if in_trial else row_current)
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
        total, share, sink = column_post.power(data, 1.2, rows[0][0], rows[-1][1])
        self.assertAlmostEqual(total, 6e-6, places=9)
        self.assertAlmostEqual(share, 6e-6, places=9)
        self.assertAlmostEqual(sink, 0.0, places=12)

    def test_power_at_the_delivering_supplies(self):
        print("column power: the sink's current at 3.3 V, rows and trials 8 to 1")
        cds_values = [0.0261 + 0.05 * k for k in range(16)]
        data = synthetic_column(cds_values, row_current=5e-6, trial_current=14e-6, pixel_current=1e-6)
        rows, _ = column_post.convert(data, 0.6)
        done = crossings(data["time"], data["v(done)"], 0.6)[0]
        start, stop = column_post.power_window(data, 0.6, rows, done)
        self.assertAlmostEqual(start, rows[0][0] - column_post.TRIAL_LENGTH, places=12)
        total, share, sink = column_post.power(data, 1.2, start, stop)
        row_time = 16 * column_post.ROW_LENGTH
        trial_time = 2 * column_post.TRIAL_LENGTH
        span = stop - start
        # the window's last microsecond after the rows draws row current and no pixel current
        vdd_charge = 5e-6 * (row_time + (span - row_time - trial_time)) + 14e-6 * trial_time
        expected_share = 1.2 * vdd_charge / span
        expected_sink = 3.3 * 1e-6 * row_time / span
        self.assertAlmostEqual(share, expected_share, delta=2e-9)
        self.assertAlmostEqual(sink, expected_sink, delta=2e-9)
        self.assertAlmostEqual(total, expected_share + expected_sink, delta=4e-9)
        # the pixel current counted at 1.2 V would be 2.75 times smaller
        self.assertGreater(sink, 2.5 * 1.2e-6 * row_time / span)

    def test_power_needs_the_trial_before_the_rows(self):
        cds_values = [0.0261 + 0.05 * k for k in range(16)]
        data = synthetic_column(cds_values, trial_before=False)
        rows, _ = column_post.convert(data, 0.6)
        done = crossings(data["time"], data["v(done)"], 0.6)[0]
        with self.assertRaises(MeasureError):
            column_post.power_window(data, 0.6, rows, done)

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


def with_code_and_vcmi(data, code, vcmi_step=0.0, vdd=1.2, change_at=None):
    """Add the DTC code pins (code from the start, code + 1 from change_at) and a vcmi that steps
    by vcmi_step between each row's reset and signal sampling edge."""
    time = data["time"]
    for k in range(7):
        data[f"v(c{k})"] = [vdd * (((code + (change_at is not None and t >= change_at)) >> k) & 1)
                            for t in time]
    resets = crossings(time, data["v(xcol.topan)"], 0.6, rising=False)
    vcmi = [0.4 + (vcmi_step if any(edge + 0.1e-6 <= t < edge + 1e-6 for edge in resets) else 0.0)
            for t in time]
    data["v(xcol.vcmi)"] = vcmi
    return data


STEP_CDS = [0.7761] + [0.0221 + 0.0004 * k for k in range(11)]


class StepRows(unittest.TestCase):
    def test_bright_and_stepped_dark_rows_decode(self):
        print("stepped rows: the brightest row and eleven dark rows decode to their ideal codes")
        data = synthetic_column(STEP_CDS)
        rows, results = column_post.convert(data, 0.6, column_steps_post.ROWS)
        codes = [code for code, *_ in results]
        self.assertEqual(codes, [ideal_code(cds) for cds in STEP_CDS])
        # 22.1 to 26.1 mV cross the transition at 25 mV (8 LSB) once
        self.assertEqual(codes[0], 248)
        self.assertEqual(codes[1:], [7] * 8 + [8] * 3)

    def test_row_count_must_match(self):
        sixteen = synthetic_column([0.0261 + 0.05 * k for k in range(16)])
        with self.assertRaises(MeasureError):
            column_post.convert(sixteen, 0.6, column_steps_post.ROWS)
        two = synthetic_column([0.0261, 0.7761])
        with self.assertRaises(MeasureError):
            column_post.convert(two, 0.6, column_steps_post.ROWS)

    def test_held_code_read_in_bit_order(self):
        print("stepped rows: code 74 on the pins reads 74, not its bit reversal 41")
        data = with_code_and_vcmi(synthetic_column(STEP_CDS), 74)
        rows, _ = column_post.convert(data, 0.6, column_steps_post.ROWS)
        self.assertEqual(column_steps_post.held_code(data, 0.6, rows), 74)
        data = with_code_and_vcmi(synthetic_column(STEP_CDS), 58)
        self.assertEqual(column_steps_post.held_code(data, 0.6, rows), 58)

    def test_code_change_between_rows_fails(self):
        data = synthetic_column(STEP_CDS)
        rows, _ = column_post.convert(data, 0.6, column_steps_post.ROWS)
        with_code_and_vcmi(data, 74, change_at=rows[5][0])
        with self.assertRaises(MeasureError):
            column_steps_post.held_code(data, 0.6, rows)

    def test_vcmi_step_sign(self):
        print("stepped rows: vcmi 0.5 mV higher at the signal edge reads +0.5 mV, -0.3 mV reads -0.3 mV")
        for step in (0.5e-3, -0.3e-3):
            data = with_code_and_vcmi(synthetic_column(STEP_CDS), 74, vcmi_step=step)
            rows, _ = column_post.convert(data, 0.6, column_steps_post.ROWS)
            steps = column_steps_post.vcmi_steps(data, 0.6, rows)
            self.assertEqual(len(steps), 12)
            for value in steps:
                self.assertAlmostEqual(value, step, places=9)

    def test_missing_and_garbled_record_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            old = os.environ.get("SIGNOFF_DIR")
            os.environ["SIGNOFF_DIR"] = folder
            try:
                self.assertEqual(column_steps_post.main(), 1)
                with open(os.path.join(folder, "column_steps.dat"), "w") as handle:
                    handle.write("time v(col)\n0 x\n")
                self.assertEqual(column_steps_post.main(), 1)
            finally:
                if old is None:
                    del os.environ["SIGNOFF_DIR"]
                else:
                    os.environ["SIGNOFF_DIR"] = old


if __name__ == "__main__":
    unittest.main()
