"""Measurements on the column benches' waveforms: code assembly, code error, power, calibration."""

LSB = 0.8 / 256
WEIGHTS = (64, 32, 16, 8, 4, 2, 1)
VDD_THRESHOLD = 0.5


class MeasureError(Exception):
    """A waveform is missing, garbled or does not show what the measurement needs."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' column in the header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing vectors {missing}")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, values, threshold, rising=True):
    """Times where values cross threshold upward (or downward), linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1], values[k]
        if (rising and a < threshold <= b) or (not rising and a > threshold >= b):
            t0, t1 = time[k - 1], time[k]
            found.append(t0 + (threshold - a) * (t1 - t0) / (b - a))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at time when, which must lie inside the record."""
    if not time or when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    t0, t1 = time[low], time[high]
    if t1 == t0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - t0) / (t1 - t0)


def decision(high, low):
    """Sub-ADC decision d from the upper and lower comparator bits."""
    if high and not low:
        return 0
    return int(high) + int(low) - 1


def assemble_code(decisions, last):
    """8-bit code from the seven 1.5-bit decisions of one conversion (first cycle first) and the last bit.

    The seven decisions estimate x = 0.4 V - CDS to a whole LSB, S = sum(w*d). The last cycle
    decides at zero: last is 1 when the final residue is above zero, so x/LSB lies in (S, S + 1)
    and CDS/LSB in (127 - S, 128 - S). The code is 128 - S - last, clipped, and every transition
    falls on a whole LSB of CDS.
    """
    if len(decisions) != len(WEIGHTS):
        raise MeasureError(f"{len(decisions)} decisions, expected {len(WEIGHTS)}")
    if any(d not in (-1, 0, 1) for d in decisions):
        raise MeasureError(f"decision out of range in {decisions}")
    if last not in (0, 1):
        raise MeasureError(f"last bit {last} is not 0 or 1")
    total = sum(w * d for w, d in zip(WEIGHTS, decisions))
    return max(0, min(255, 128 - total - last))


def code_error(code, reset_level, signal_level):
    """|code + 0.5 - (Vrst - Vsig)/LSB| in LSB."""
    return abs(code + 0.5 - (reset_level - signal_level) / LSB)


def worst(values):
    """Largest magnitude; an empty list is no measurement."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(abs(v) for v in values)


def average_power(time, sources, start, stop):
    """Average of sum(V*I) over [start, stop]; sources maps a name to (volts, current samples).

    Each source's average is taken by magnitude, because a reference that sinks
    charge still costs its buffer power.
    """
    if stop <= start:
        raise MeasureError("empty power window")
    total = 0.0
    for name, (volts, current) in sources.items():
        if len(current) != len(time):
            raise MeasureError(f"{name}: {len(current)} samples against {len(time)} times")
        energy = 0.0
        for k in range(1, len(time)):
            t0, t1 = max(time[k - 1], start), min(time[k], stop)
            if t1 <= t0:
                continue
            i0 = value_at(time, current, t0)
            i1 = value_at(time, current, t1)
            energy += 0.5 * (i0 + i1) * (t1 - t0)
        total += abs(volts * energy / (stop - start))
    return total


def windows(time, values, threshold=VDD_THRESHOLD):
    """(start, stop) pairs where a logic waveform is high; one still high at the end is dropped."""
    rises = crossings(time, values, threshold, rising=True)
    falls = crossings(time, values, threshold, rising=False)
    if values and values[0] >= threshold:
        rises = [time[0]] + rises
    pairs = []
    for start in rises:
        later = [f for f in falls if f > start]
        if later:
            pairs.append((start, later[0]))
    return pairs


def lock_statistics(codes, locked):
    """Trials to lock and the largest excursion from the lock code afterwards.

    codes[k] and locked[k] are read after trial k+1. The lock code is the code after
    the first trial that reports lock.
    """
    if len(codes) != len(locked) or not codes:
        raise MeasureError("codes and lock flags differ in length or are empty")
    for k, flag in enumerate(locked):
        if flag:
            lock_code = codes[k]
            excursion = max((abs(c - lock_code) for c in codes[k + 1:]), default=0)
            return k + 1, lock_code, excursion
    raise MeasureError("the loop never reported lock")


def trial_codes(data, threshold):
    """Code and lock flag after each calibration trial, read 100 ns after the filter clock."""
    time = data["time"]
    bits = [f"v(c{k})" for k in range(6, -1, -1)]
    codes, locked = [], []
    for edge in crossings(time, data["v(tclk_a)"], 0.6):
        when = edge + 100e-9
        code = 0
        for name in bits:
            code = 2 * code + int(value_at(time, data[name], when) > threshold)
        codes.append(code)
        locked.append(value_at(time, data["v(locked_a)"], when) > 0.6)
    return codes, locked


def check_residues(data, threshold, cycle=340e-9, trial_cycles=7, release=30e-9):
    """Held code and r(+) - r(-) of every calibration trial in a record.

    Trials run back to back while cal is high, each of trial_cycles cycles. r(-) is the
    differential OTA output at the DTC edge of trial cycle 3, r(+) the one at the DTC edge
    of cycle 6. r(+) - r(-) is positive when the transfer gains of the two sets average
    more than 2. A cycle's DTC edge must fall in its amplify phase, from the release at
    clk's fall to the end of the cycle; an edge of the cycle before, late into this one,
    does not count.
    """
    time = data["time"]
    length = trial_cycles * cycle
    starts = []
    for begin, end in windows(time, data["v(cal)"], threshold):
        count = round((end - begin) / length)
        if count < 1 or abs(end - begin - count * length) > 0.1 * cycle:
            raise MeasureError(f"cal high for {end - begin:.4g} s at {begin:.4g} s, not whole trials")
        starts += [begin + k * length for k in range(count)]
    if not starts:
        raise MeasureError("no complete calibration trial in the record")
    edges = crossings(time, data["v(xcol.stop)"], threshold)
    bits = [f"v(c{k})" for k in range(6, -1, -1)]
    trials = []
    for start in starts:
        outputs = []
        for index in (2, 5):
            begin = start + index * cycle
            found = [t for t in edges if begin + release < t < begin + cycle]
            if len(found) != 1:
                raise MeasureError(f"trial at {start:.4g} s: {len(found)} DTC edges in cycle {index + 1}")
            outputs.append(value_at(time, data["v(xcol.outp)"], found[0])
                           - value_at(time, data["v(xcol.outn)"], found[0]))
        # read the code in the middle of the trial, away from the filter clock
        middle = start + 3.5 * cycle
        code = 0
        for name in bits:
            code = 2 * code + int(value_at(time, data[name], middle) > threshold)
        trials.append((code, outputs[1] - outputs[0]))
    return trials
