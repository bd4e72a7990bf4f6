"""Waveform measures of the converter benches: ngspice raw files, pulses, valleys, ripple and energy."""
import numpy as np


class MeasureError(Exception):
    pass


def read_raw(path):
    """The vectors of a binary ngspice raw file with one real plot, by lower-case name."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section, so not a binary ngspice raw file")
    header = data[:marker].decode("ascii", errors="replace").split("\n")
    fields, names, reading = {}, [], False
    for line in header:
        if reading and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        reading = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data, not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count < 2:
        raise MeasureError(f"{path}: header lists {len(names)} variables but counts {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data where {count} x {points} doubles were announced")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    time = vectors.get("time")
    if time is None or points < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: no rising time axis")
    return vectors


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"vector {name} is missing; present: {', '.join(sorted(vectors))}") from None


def rising_edges(time, signal, threshold, start=None, stop=None):
    """Times where signal crosses threshold upwards, interpolated, within [start, stop]."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def window_slice(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return slice(np.searchsorted(time, start, "left"), np.searchsorted(time, stop, "right"))


def valleys(time, vout, pulses, before, after):
    """The output valley at each pulse: the least vout from before seconds ahead of the pulse's
    start to after seconds past it. Returns (times, values)."""
    times, values = [], []
    for start in pulses:
        part = window_slice(time, start - before, start + after)
        lowest = np.argmin(vout[part])
        times.append(time[part][lowest])
        values.append(vout[part][lowest])
    return np.array(times), np.array(values)


def peak_to_peak(time, signal, start, stop):
    """Highest less lowest value of signal over [start, stop]."""
    part = window_slice(time, start, stop)
    inside = signal[part]
    if len(inside) < 2 or not np.all(np.isfinite(inside)):
        raise MeasureError(f"no finite signal to span between {start:g} and {stop:g} s")
    return float(inside.max() - inside.min())


def pulses_inside(pulses, start, stop, least=3):
    inside = pulses[(pulses >= start) & (pulses <= stop)]
    if len(inside) < least:
        raise MeasureError(f"only {len(inside)} pulses between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return inside


def pulse_ripple(time, vout, pulses, before, after):
    """Largest peak-to-valley of vout between successive pulses: the peak between pulse k and
    pulse k + 1 against the lower of their two valleys."""
    if len(pulses) < 2:
        raise MeasureError("ripple needs two pulses at least")
    _, lows = valleys(time, vout, pulses, before, after)
    worst = 0.0
    for index in range(len(pulses) - 1):
        part = window_slice(time, pulses[index], pulses[index + 1])
        worst = max(worst, vout[part].max() - min(lows[index], lows[index + 1]))
    return worst


def energy(time, power, start, stop):
    """Trapezoidal integral of power over [start, stop], with the ends interpolated. Use it only on
    smooth signals: on a spiky current the trapezoid rule disagrees with the damped integration of
    the simulator by several percent, so charge and energy come from integrators in the deck."""
    part = window_slice(time, start, stop)
    inner_time, inner_power = time[part], power[part]
    grid = np.concatenate(([start], inner_time[(inner_time > start) & (inner_time < stop)], [stop]))
    values = np.interp(grid, time, power)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def growth(time, integral, start, stop):
    """Change of an integrator's output (a charge or an energy) over [start, stop]."""
    window_slice(time, start, stop)
    if not np.all(np.isfinite(integral)):
        raise MeasureError("an integrator's output is not finite")
    return float(np.interp(stop, time, integral) - np.interp(start, time, integral))


def efficiency(delivered, drawn):
    """Output energy over the energy drawn from every supply, in percent."""
    total = sum(drawn)
    if total <= 0 or delivered <= 0 or any(part < 0 for part in drawn):
        raise MeasureError(f"no power flow ({delivered:g} J out, {total:g} J in)")
    return 100.0 * delivered / total


def settle_time(valley_times, valley_values, floor, since):
    """Time from since until the valleys reach floor and stay there to the end of the list."""
    if len(valley_values) == 0:
        raise MeasureError("no valleys to judge start-up by")
    below = np.nonzero(valley_values < floor)[0]
    if len(below) == 0:
        return valley_times[0] - since
    if below[-1] == len(valley_values) - 1:
        raise MeasureError(f"the last valley is still below {floor} V")
    return valley_times[below[-1] + 1] - since
