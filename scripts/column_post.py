#!/usr/bin/env python3
"""Codes, code error, power and calibration figures from the column bench's record."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, LSB, average_power, assemble_code, code_error, crossings,
                     decision, lock_statistics, read_wrdata, trial_codes, value_at, windows, worst)

ROWS = 16
CYCLES = 8
SETTLE = 15e-9
CDS_WINDOW = 0.9e-6
ROW_LENGTH = 3.62e-6
TRIAL_LENGTH = 2.38e-6
PIXEL_SUPPLY = 3.3


def convert(data, threshold, expected=ROWS):
    """Codes and CDS levels of every conversion row; there must be `expected` rows."""
    time = data["time"]
    rows = [(t, t + ROW_LENGTH) for t in crossings(time, data["v(cds)"], threshold)]
    if len(rows) != expected:
        raise MeasureError(f"{len(rows)} conversion rows, expected {expected}")
    strobes = crossings(time, data["v(xcol.stb)"], threshold)
    reset_edges = crossings(time, data["v(xcol.topan)"], threshold, rising=False)
    signal_edges = crossings(time, data["v(xcol.topap)"], threshold, rising=False)
    results = []
    for start, stop in rows:
        row_strobes = [t for t in strobes if start < t < stop]
        if len(row_strobes) != CYCLES:
            raise MeasureError(f"row at {start:.4g} s has {len(row_strobes)} strobes")
        if value_at(time, data["v(first)"], row_strobes[0]) < threshold:
            raise MeasureError(f"row at {start:.4g} s: first strobe is not in transfer 0")
        decisions = []
        for t in row_strobes[:-1]:
            high = value_at(time, data["v(dech)"], t + SETTLE) > threshold
            low = value_at(time, data["v(decl)"], t + SETTLE) > threshold
            decisions.append(decision(high, low))
        # the upper comparator decides at zero in the last cycle
        last = int(value_at(time, data["v(dech)"], row_strobes[-1] + SETTLE) > threshold)
        reset = [t for t in reset_edges if start < t < start + CDS_WINDOW]
        signal = [t for t in signal_edges if start < t < start + CDS_WINDOW]
        if len(reset) != 1 or len(signal) != 1:
            raise MeasureError(f"row at {start:.4g} s: sampling edges not found once each")
        reset_level = value_at(time, data["v(col)"], reset[0])
        signal_level = value_at(time, data["v(col)"], signal[0])
        code = assemble_code(decisions, last)
        results.append((code, reset_level, signal_level, decisions + [last]))
    return rows, results


def supplies(data, vdd):
    """Every source of the bench with the voltage at which it delivers its current.

    The sink's current comes from the 3.3 V pixel supply through the source follower.
    """
    vcm = vdd / 2
    return {
        "vdd": (vdd, [-i for i in data["i(vvdd)"]]),
        "vcm": (vcm, [-i for i in data["i(vvcm)"]]),
        "vrefp": (vcm + 0.1, [-i for i in data["i(vvrefp)"]]),
        "vrefn": (vcm - 0.1, [-i for i in data["i(vvrefn)"]]),
        "vcalp": (vcm + 0.05, [-i for i in data["i(vvcalp)"]]),
        "vcaln": (vcm - 0.05, [-i for i in data["i(vvcaln)"]]),
        "pixel": (PIXEL_SUPPLY, [-i for i in data["i(vvpix)"]]),
    }


def power_window(data, threshold, rows, done):
    """Sixteen rows and two trials, as in operation: the trial before the first row, then the rows.

    The last calibration trial ends where the first row starts, so the window opens one trial
    earlier; cal must be high over that whole trial.
    """
    start = rows[0][0] - TRIAL_LENGTH
    trial = [(begin, end) for begin, end in windows(data["time"], data["v(cal)"], threshold)
             if begin <= start + 0.05 * TRIAL_LENGTH and abs(end - rows[0][0]) < 0.05 * TRIAL_LENGTH]
    if not trial:
        raise MeasureError("no calibration trial just before the first row")
    return start, done


def power(data, vdd, start, stop):
    """Total power and the share of everything but the pixel supply, over [start, stop]."""
    sources = supplies(data, vdd)
    total = average_power(data["time"], sources, start, stop)
    pixel = {"pixel": sources.pop("pixel")}
    return total, average_power(data["time"], sources, start, stop), average_power(data["time"], pixel, start, stop)


NAMES = ["v(col)", "v(dech)", "v(decl)", "v(first)", "v(cds)", "v(done)", "v(locked_a)", "v(tclk_a)", "v(cal)",
         "v(xcol.stb)", "v(xcol.topan)", "v(xcol.topap)"] + [f"v(c{k})" for k in range(7)] + [
         "i(vvdd)", "i(vvcm)", "i(vvrefp)", "i(vvrefn)", "i(vvcalp)", "i(vvcaln)", "i(vvpix)"]


def calibration(data, threshold):
    """Trials to lock, lock code, and the dither over every trial after lock (the ramp's own included).

    The dither is None when fewer than eight trials follow the lock.
    """
    codes, locked = trial_codes(data, threshold)
    print(f"column: {len(codes)} calibration trials, codes {codes}")
    trials, lock_code, excursion = lock_statistics(codes, locked)
    after = len(codes) - trials
    if after < 8:
        print(f"column: only {after} trials after lock, the dither needs eight", file=sys.stderr)
        excursion = None
    return trials, lock_code, excursion


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    threshold = vdd / 2
    try:
        data = read_wrdata(os.path.join(folder, "column.dat"), NAMES)
    except MeasureError as error:
        print(f"column: no figure: {error}", file=sys.stderr)
        return 1

    # Measure the two groups apart, so a loop that never locks still leaves the conversions.
    # A figure that is not printed fails its row.
    failed = 0
    try:
        trials, lock_code, excursion = calibration(data, threshold)
        print(f"lock_code = {lock_code}")
        print(f"lock_trials = {trials}")
        if excursion is not None:
            print(f"dither_codes = {excursion}")
    except MeasureError as error:
        print(f"column: no calibration figure: {error}", file=sys.stderr)
        failed += 1

    try:
        rows, results = convert(data, threshold)
        errors = []
        for k, (code, reset_level, signal_level, decisions) in enumerate(results):
            cds = reset_level - signal_level
            error = code_error(code, reset_level, signal_level)
            errors.append(error)
            print(f"code_{k:02d} = {code}")
            print(f"column: row {k:2d} cds {cds * 1e3:7.2f} mV ({cds / LSB:6.2f} LSB) "
                  f"code {code:3d} error {error:5.2f} LSB decisions {decisions}")
        done = crossings(data["time"], data["v(done)"], 0.6)
        if not done:
            raise MeasureError("the run ended before the row timing reported done")
        print(f"max_error_lsb = {worst(errors):.4f}")
        total, share, sink = power(data, vdd, *power_window(data, threshold, rows, done[0]))
        print(f"power_uw = {total * 1e6:.4f}")
        print(f"power_1v2_uw = {share * 1e6:.4f}")
        print(f"sink_power_3v3_uw = {sink * 1e6:.4f}")
    except MeasureError as error:
        print(f"column: no conversion figure: {error}", file=sys.stderr)
        failed += 1
    return 1 if failed == 2 else 0


if __name__ == "__main__":
    sys.exit(main())
