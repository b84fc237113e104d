#!/usr/bin/env python3
"""Trials to lock and dither from the calibration bench's record."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, lock_statistics, read_wrdata, trial_codes

NAMES = ["v(done)", "v(locked_a)", "v(tclk_a)"] + [f"v(c{k})" for k in range(7)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        data = read_wrdata(os.path.join(folder, "cal.dat"), NAMES)
        codes, locked = trial_codes(data, vdd / 2)
        print(f"cal: codes after each trial {codes}")
        trials, lock_code, excursion = lock_statistics(codes, locked)
        print(f"lock_code = {lock_code}")
        print(f"lock_trials = {trials}")
        print(f"dither_codes = {excursion}")
    except MeasureError as error:
        print(f"cal: no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
