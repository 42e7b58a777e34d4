import math
from pathlib import Path

import numpy as np

# Half the cycles of a 4 GHz tank in a 10 ns window
MIN_CYCLES = 20
MIN_AMPLITUDE_V = 0.1
# 5 mV of VCTRL at a Kvco of 100 MHz/V
SETTLE_MHZ = 0.5
# refuse a dying tank, whose last cycles swing under this share of its first
DECAY_CYCLES = 5
DECAY_SHARE = 0.5


class KvcoError(ValueError):
    pass


# WAVEFORM
def read_wave(path):
    """Time and value arrays of one ngspice wrdata vector.

    Every line holds time in seconds and value in volts. We take no header, so a run with
    wr_vecnames set fails on its names line. Blank lines are skipped.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise KvcoError(f"cannot read waveform {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise KvcoError(f"cannot read waveform {path}: not UTF-8 text at byte {error.start}") from None

    times, values = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise KvcoError(f"{path}:{number}: expected time and value, found {len(fields)} fields")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise KvcoError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise KvcoError(f"{path}:{number}: non-finite sample {line.strip()!r}")
        if times and time <= times[-1]:
            raise KvcoError(f"{path}:{number}: time {time:g} does not follow {times[-1]:g}")
        times.append(time)
        values.append(value)

    if not times:
        raise KvcoError(f"{path}: no samples")
    return np.array(times), np.array(values)


def _samples(time, value):
    """Time and value as float arrays, refused unless they pair up, are finite and time rises."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise KvcoError(f"time and value must be flat arrays, not of shapes {time.shape} and {value.shape}")
    if time.size != value.size:
        raise KvcoError(f"time has {time.size} samples, value has {value.size}")
    if time.size < 2:
        raise KvcoError(f"{time.size} samples, a wave needs two")

    for name, array in (("time", time), ("value", value)):
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise KvcoError(f"{name} sample {bad[0]} is {array[bad[0]]}, not a finite number")

    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        index = backwards[0] + 1
        raise KvcoError(f"time sample {index} at {time[index]:g} s does not follow {time[index - 1]:g} s")
    return time, value


def rising_crossings(time, value, level=0.0):
    """Times where the value rises through level, interpolated between samples."""
    time, value = _samples(time, value)
    below = value < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# FREQUENCY
def _swing(time, value, start_s, stop_s):
    return np.ptp(value[(time >= start_s) & (time <= stop_s)])


def _mean_mhz(crossings):
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]) / 1e6


def frequency_mhz(time, value, start_s, stop_s=None, min_cycles=MIN_CYCLES,
                  min_amplitude_v=MIN_AMPLITUDE_V, settle_mhz=SETTLE_MHZ):
    """Mean frequency between the first and last rising zero crossings in the window.

    Fails when the wave does not oscillate in the window, when the swing of its last DECAY_CYCLES
    cycles falls under DECAY_SHARE of that of its first, or when its frequency drifts between the
    first and second half of the crossings by more than settle_mhz.
    """
    time, value = _samples(time, value)
    stop_s = time[-1] if stop_s is None else stop_s
    if not time[0] <= start_s < stop_s <= time[-1]:
        raise KvcoError(f"window {start_s:g} to {stop_s:g} s is not inside the wave, "
                        f"{time[0]:g} to {time[-1]:g} s")

    inside = (time >= start_s) & (time <= stop_s)
    if inside.sum() < 2:
        raise KvcoError(f"{inside.sum()} samples in the window {start_s:g} to {stop_s:g} s, expected two or more")
    swing = np.ptp(value[inside])
    if swing < 2 * min_amplitude_v:
        raise KvcoError(f"swing {swing:.3g} V peak to peak in the window, "
                        f"below {2 * min_amplitude_v:g} V")
    crossings = rising_crossings(time[inside], value[inside])
    needed = max(min_cycles, 2 * DECAY_CYCLES) + 1
    if len(crossings) < needed:
        raise KvcoError(f"{len(crossings)} rising crossings in the window, expected at least {needed}")

    first_swing = _swing(time, value, crossings[0], crossings[DECAY_CYCLES])
    last_swing = _swing(time, value, crossings[-1 - DECAY_CYCLES], crossings[-1])
    if last_swing < DECAY_SHARE * first_swing:
        raise KvcoError(f"swing falls from {first_swing:.3g} to {last_swing:.3g} V peak to peak between the "
                        f"first and last {DECAY_CYCLES} cycles of the window, under {DECAY_SHARE:g} of the first")

    half = len(crossings) // 2
    first, second = _mean_mhz(crossings[:half + 1]), _mean_mhz(crossings[half:])
    if abs(second - first) > settle_mhz:
        raise KvcoError(f"frequency moves from {first:.3f} to {second:.3f} MHz in the window, "
                        f"more than {settle_mhz:g} MHz")
    return _mean_mhz(crossings)


# SLOPES
def local_slopes(points):
    """(v_low, v_high, MHz/V) of each adjacent pair of (vctrl_v, frequency_mhz), by VCTRL."""
    points = sorted(points)
    if len(points) < 2:
        raise KvcoError(f"{len(points)} points, a slope needs two")
    for vctrl, frequency in points:
        if not (math.isfinite(vctrl) and math.isfinite(frequency)):
            raise KvcoError(f"non-finite point ({vctrl}, {frequency})")

    slopes = []
    for (v_low, f_low), (v_high, f_high) in zip(points, points[1:]):
        if v_high == v_low:
            raise KvcoError(f"VCTRL {v_low:g} V appears twice")
        slopes.append((v_low, v_high, (f_high - f_low) / (v_high - v_low)))
    return slopes


def _value(row, key):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KvcoError(f"row {row.get('corner', '?')} code {row.get('code', '?')} "
                        f"has no finite {key}: {value!r}")
    return value


def extremes(rows, key="kvco"):
    """Rows with the lowest and the highest value of key."""
    if not rows:
        raise KvcoError("no rows")
    values = [_value(row, key) for row in rows]
    return rows[int(np.argmin(values))], rows[int(np.argmax(values))]


def outside(rows, low, high, key="kvco"):
    """Rows whose value of key lies outside [low, high]."""
    return [row for row in rows if not low <= _value(row, key) <= high]
