#!/usr/bin/env python3
"""Calibration residue difference at the two ends of the lock window."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, check_residues, read_wrdata

HIGH = 111
LOW = 16
NAMES = ["v(cal)", "v(done)", "v(xcol.stop)", "v(xcol.outp)", "v(xcol.outn)"] + [f"v(c{k})" for k in range(7)]


def margins(trials):
    """(top, bottom) margins in volts from the trials at the high and the low held code.

    top is r(+) - r(-) at the high code and bottom its negative at the low code, so both
    are positive when a gain of 2 lies between the two codes.
    """
    codes = [code for code, _ in trials]
    if codes != [HIGH, LOW]:
        raise MeasureError(f"trials ran at codes {codes}, expected {[HIGH, LOW]}")
    return trials[0][1], -trials[1][1]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        data = read_wrdata(os.path.join(folder, "calrange.dat"), NAMES)
        trials = check_residues(data, vdd / 2)
        for code, difference in trials:
            print(f"calrange: code {code:3d}: r(+) - r(-) = {difference * 1e3:8.3f} mV")
        top, bottom = margins(trials)
    except MeasureError as error:
        print(f"calrange: no figure: {error}", file=sys.stderr)
        return 1
    print(f"gain_margin_top_mv = {top * 1e3:.4f}")
    print(f"gain_margin_bottom_mv = {bottom * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
