#!/usr/bin/env python3
"""Codes, code error and power from the column bench's record."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, LSB, average_power, assemble_code, code_error, crossings,
                     decision, read_wrdata, trial_codes, value_at, worst)

ROWS = 16
CYCLES = 8
SETTLE = 15e-9
CDS_WINDOW = 0.9e-6
ROW_LENGTH = 3.62e-6


def convert(data, threshold):
    """Codes and CDS levels of every conversion row."""
    time = data["time"]
    rows = [(t, t + ROW_LENGTH) for t in crossings(time, data["v(cds)"], threshold)]
    if len(rows) != ROWS:
        raise MeasureError(f"{len(rows)} conversion rows, expected {ROWS}")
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
        for t in row_strobes:
            high = value_at(time, data["v(dech)"], t + SETTLE) > threshold
            low = value_at(time, data["v(decl)"], t + SETTLE) > threshold
            decisions.append(decision(high, low))
        reset = [t for t in reset_edges if start < t < start + CDS_WINDOW]
        signal = [t for t in signal_edges if start < t < start + CDS_WINDOW]
        if len(reset) != 1 or len(signal) != 1:
            raise MeasureError(f"row at {start:.4g} s: sampling edges not found once each")
        reset_level = value_at(time, data["v(col)"], reset[0])
        signal_level = value_at(time, data["v(col)"], signal[0])
        code = assemble_code(decisions)
        results.append((code, reset_level, signal_level, decisions))
    return rows, results


def power(data, vdd, start, stop):
    """Supply, reference and sink power over the conversion rows and their trial."""
    time = data["time"]
    vcm = vdd / 2
    sources = {
        "vdd": (vdd, [-i for i in data["i(vvdd)"]]),
        "vcm": (vcm, [-i for i in data["i(vvcm)"]]),
        "vrefp": (vcm + 0.1, [-i for i in data["i(vvrefp)"]]),
        "vrefn": (vcm - 0.1, [-i for i in data["i(vvrefn)"]]),
        "vcalp": (vcm + 0.05, [-i for i in data["i(vvcalp)"]]),
        "vcaln": (vcm - 0.05, [-i for i in data["i(vvcaln)"]]),
        # the sink's current, counted at vdd
        "sink": (vdd, [-i for i in data["i(vvpix)"]]),
    }
    return average_power(time, sources, start, stop)


NAMES = ["v(col)", "v(dech)", "v(decl)", "v(first)", "v(cds)", "v(done)", "v(locked_a)", "v(tclk_a)",
         "v(xcol.stb)", "v(xcol.topan)", "v(xcol.topap)"] + [f"v(c{k})" for k in range(7)] + [
         "i(vvdd)", "i(vvcm)", "i(vvrefp)", "i(vvrefn)", "i(vvcalp)", "i(vvcaln)", "i(vvpix)"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    threshold = vdd / 2
    try:
        data = read_wrdata(os.path.join(folder, "column.dat"), NAMES)
        codes, locked = trial_codes(data, threshold)
        print(f"column: {len(codes)} calibration trials, lock code history {codes}")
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
        print(f"power_uw = {power(data, vdd, rows[0][0], done[0]) * 1e6:.4f}")
    except MeasureError as error:
        print(f"column: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
