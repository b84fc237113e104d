#!/usr/bin/env python3
"""Codes and code error of the end-row run: the darkest and the brightest row after calibration."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from column_post import convert
from measure import MeasureError, LSB, code_error, lock_statistics, read_wrdata, trial_codes, worst

ROWS = 2
NAMES = ["v(col)", "v(dech)", "v(decl)", "v(first)", "v(cds)", "v(done)", "v(locked_a)", "v(tclk_a)", "v(cal)",
         "v(xcol.stb)", "v(xcol.topan)", "v(xcol.topap)"] + [f"v(c{k})" for k in range(7)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    threshold = vdd / 2
    try:
        data = read_wrdata(os.path.join(folder, "column_ends.dat"), NAMES)
        codes, locked = trial_codes(data, threshold)
        print(f"column_ends: {len(codes)} calibration trials, codes {codes}")
        trials, lock_code, _ = lock_statistics(codes, locked)
        _, results = convert(data, threshold, ROWS)
    except MeasureError as error:
        print(f"column_ends: no figure: {error}", file=sys.stderr)
        return 1
    print(f"lock_code = {lock_code}")
    print(f"lock_trials = {trials}")
    errors = []
    for k, (code, reset_level, signal_level, decisions) in enumerate(results):
        cds = reset_level - signal_level
        error = code_error(code, reset_level, signal_level)
        errors.append(error)
        print(f"column_ends: row {k} cds {cds * 1e3:7.2f} mV ({cds / LSB:6.2f} LSB) "
              f"code {code:3d} error {error:5.2f} LSB decisions {decisions}")
    print(f"max_error_lsb = {worst(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
