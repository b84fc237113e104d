#!/usr/bin/env python3
"""Codes and code error of the stepped-row run: the brightest row, then eleven dark rows, at a held code."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from column_post import CDS_WINDOW, convert
from measure import MeasureError, LSB, code_error, crossings, read_wrdata, value_at, worst

ROWS = 12
NAMES = ["v(col)", "v(dech)", "v(decl)", "v(first)", "v(cds)", "v(done)", "v(xcol.stb)", "v(xcol.topan)",
         "v(xcol.topap)", "v(xcol.vcmi)"] + [f"v(c{k})" for k in range(7)]


def held_code(data, threshold, rows):
    """The DTC code on the code pins at the start of each row's cycles; it must not change."""
    time = data["time"]
    codes = set()
    for start, _ in rows:
        when = start + CDS_WINDOW + 10e-9
        code = 0
        for k in range(6, -1, -1):
            code = 2 * code + int(value_at(time, data[f"v(c{k})"], when) > threshold)
        codes.add(code)
    if len(codes) != 1:
        raise MeasureError(f"the DTC code changes between rows: {sorted(codes)}")
    return codes.pop()


def vcmi_steps(data, threshold, rows):
    """vcmi at each row's signal sampling edge minus vcmi at its reset sampling edge."""
    time = data["time"]
    resets = crossings(time, data["v(xcol.topan)"], threshold, rising=False)
    signals = crossings(time, data["v(xcol.topap)"], threshold, rising=False)
    steps = []
    for start, _ in rows:
        reset = [t for t in resets if start < t < start + CDS_WINDOW]
        signal = [t for t in signals if start < t < start + CDS_WINDOW]
        if len(reset) != 1 or len(signal) != 1:
            raise MeasureError(f"row at {start:.4g} s: sampling edges not found once each")
        steps.append(value_at(time, data["v(xcol.vcmi)"], signal[0]) - value_at(time, data["v(xcol.vcmi)"], reset[0]))
    return steps


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    threshold = vdd / 2
    try:
        data = read_wrdata(os.path.join(folder, "column_steps.dat"), NAMES)
        rows, results = convert(data, threshold, ROWS)
        held = held_code(data, threshold, rows)
        steps = vcmi_steps(data, threshold, rows)
    except MeasureError as error:
        print(f"column_steps: no figure: {error}", file=sys.stderr)
        return 1
    print(f"column_steps: DTC code held at {held}")
    errors = []
    for k, ((code, reset_level, signal_level, decisions), step) in enumerate(zip(results, steps)):
        cds = reset_level - signal_level
        error = code_error(code, reset_level, signal_level)
        errors.append(error)
        print(f"column_steps: row {k:2d} cds {cds * 1e3:7.2f} mV ({cds / LSB:6.2f} LSB) code {code:3d} "
              f"error {error:5.2f} LSB vcmi step {step * 1e3:6.3f} mV decisions {decisions}")
    print(f"held_code = {held}")
    print(f"vcmi_step_mv = {worst(steps) * 1e3:.4f}")
    print(f"max_error_lsb = {worst(errors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
