"""Edge, frequency, phase and power measurements on ngspice transient output."""

import numpy as np


class WaveformError(ValueError):
    pass


# raw file reader

def read_raw(path):
    """Return {name: array} from an ngspice raw file, binary or ASCII, real or complex."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read raw file {path}: {error}") from error
    if not blob:
        raise WaveformError(f"raw file {path} is empty")

    header = {}
    names = []
    position = 0
    in_variables = False
    data_kind = None
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"raw file {path} ends inside its header")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            data_kind = stripped[:-1].lower()
            break
        if in_variables:
            fields = stripped.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise WaveformError(f"raw file {path}: bad variable line {line!r}")
            names.append(fields[1].lower())
            continue
        if ":" not in line:
            raise WaveformError(f"raw file {path}: bad header line {line!r}")
        key, value = line.split(":", 1)
        key = key.strip().lower()
        header[key] = value.strip()
        if key == "variables":
            in_variables = True

    if data_kind is None:
        raise WaveformError(f"raw file {path} has no data section")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"raw file {path} lacks its variable or point count") from error
    if count != len(names) or count < 1:
        raise WaveformError(f"raw file {path} lists {len(names)} variables, header says {count}")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1

    if data_kind == "binary":
        needed = points * count * width * 8
        if len(blob) - position < needed:
            raise WaveformError(f"raw file {path} is cut short ({len(blob) - position} of {needed} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        values = values.reshape(points, count * width)
    else:
        values = _ascii_values(blob[position:].decode("latin-1"), points, count, width, path)

    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"raw file {path} holds values that are not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _ascii_values(text, points, count, width, path):
    tokens = text.split()
    values = np.empty((points, count * width))
    cursor = 0
    try:
        for point in range(points):
            if int(tokens[cursor]) != point:
                raise WaveformError(f"raw file {path}: point {point} out of order")
            cursor += 1
            for index in range(count):
                token = tokens[cursor]
                cursor += 1
                if width == 2:
                    real, imag = token.split(",")
                    values[point, 2 * index] = float(real)
                    values[point, 2 * index + 1] = float(imag)
                else:
                    values[point, index] = float(token)
    except (IndexError, ValueError) as error:
        raise WaveformError(f"raw file {path} is cut short or garbled") from error
    return values


def vector(data, name):
    key = name.lower()
    if key not in data:
        raise WaveformError(f"vector {name} is not in the raw file")
    return np.real(data[key])


# edges

def crossings(time, signal, level, rising=True, hysteresis=0.0):
    """Interpolated times at which signal crosses level in one direction.

    With hysteresis h, a crossing counts only once the signal has been beyond
    level -/+ h on the far side since the last one, so ringing does not double edges.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise WaveformError("time and signal must be equal-length arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not monotonic")
    values = signal if rising else -signal
    target = level if rising else -level
    below = values[:-1] < target
    above = values[1:] >= target
    candidates = np.nonzero(below & above)[0]

    if hysteresis > 0:
        armed_level = target - hysteresis
        kept = []
        last = -1
        for index in candidates:
            if last < 0 or np.min(values[last + 1:index + 1]) <= armed_level:
                kept.append(index)
                last = index
        candidates = np.asarray(kept, dtype=int)

    if candidates.size == 0:
        return np.empty(0)
    t0 = time[candidates]
    t1 = time[candidates + 1]
    v0 = values[candidates]
    v1 = values[candidates + 1]
    return t0 + (target - v0) * (t1 - t0) / (v1 - v0)


def window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


# frequency and phase

def mean_frequency(edges, start, stop):
    """Mean frequency from the first to the last edge inside [start, stop], whole periods only."""
    inside = window(edges, start, stop)
    if inside.size < 2:
        raise WaveformError(f"fewer than two edges between {start:g} s and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency_error_ppm(frequency, target):
    if target <= 0:
        raise WaveformError("target frequency must be positive")
    return (frequency - target) / target * 1e6


def phase_errors(reference_edges, feedback_edges, start, stop):
    """t_fb - t_ref for every reference edge in [start, stop], paired with the nearest feedback edge."""
    reference = window(reference_edges, start, stop)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size == 0:
        raise WaveformError(f"no reference edge between {start:g} s and {stop:g} s")
    if feedback.size == 0:
        raise WaveformError("no feedback edge")
    feedback = np.sort(feedback)
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    nearest = np.where(np.abs(feedback[before] - reference) <= np.abs(feedback[after] - reference),
                       feedback[before], feedback[after])

    # A pairing more than a quarter period away means an edge is missing
    if reference.size > 1:
        period = np.median(np.diff(reference))
        if np.any(np.abs(nearest - reference) > period / 4):
            raise WaveformError("a reference edge has no feedback edge within a quarter period")
    return nearest - reference


def worst_abs(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


# power

def mean_power(time, voltage, current, start, stop):
    """Mean of voltage*current over [start, stop], trapezoidal on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    if power.shape != time.shape:
        power = np.broadcast_to(power, time.shape)
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start:g} s to {stop:g} s lies outside the run")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inner], [np.interp(stop, time, power)]))
    return float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (stop - start))
