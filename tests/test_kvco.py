import math
from pathlib import Path

import numpy as np
import pytest

from tankcells import kvco
from tankcells.kvco import KvcoError

CASES = Path(__file__).resolve().parent / "cases"
STEP_S = 1e-12
FREQUENCY_HZ = 5123.4e6
START_S = 5e-9
STOP_S = 25e-9


def samples(stop_s=STOP_S):
    return np.arange(round(stop_s / STEP_S) + 1) * STEP_S


def written(folder, time, value):
    path = folder / "wave.txt"
    path.write_text("".join(f" {t:.15e}  {v:.15e}\n" for t, v in zip(time, value)))
    return kvco.read_wave(path)


def started_sine(time, amplitude_v=0.6, frequency_hz=FREQUENCY_HZ):
    return amplitude_v * (1 - np.exp(-time / 2e-9)) * np.sin(2 * math.pi * frequency_hz * time)


# READING
def test_wrdata_lines_read():
    time, value = kvco.read_wave(CASES / "kvco_wrdata.txt")
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert value.tolist() == [0.1, 0.3, -0.2]


@pytest.mark.parametrize("name, message", [
    ("kvco_empty.txt", "no samples"),
    ("kvco_garbled.txt", ":2: not a number"),
    ("kvco_header.txt", ":1: not a number"),
    ("kvco_nan.txt", ":2: non-finite"),
    ("kvco_one_field.txt", ":2: expected time and value, found 1"),
    ("kvco_three_fields.txt", ":3: expected time and value, found 3"),
    ("kvco_backwards.txt", ":3: time 1e-12 does not follow 2e-12"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(KvcoError, match=f"{name}.*{message}"):
        kvco.read_wave(CASES / name)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(KvcoError, match="absent.txt"):
        kvco.read_wave(tmp_path / "absent.txt")


def test_waveform_not_in_utf8_fails(tmp_path):
    path = tmp_path / "latin.txt"
    path.write_bytes(b"0 0.1\n1e-12 0.3\n# \xb5s\n")
    with pytest.raises(KvcoError, match="latin.txt.*not UTF-8"):
        kvco.read_wave(path)


# CROSSINGS
def test_rising_crossings_by_hand():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [-1.0, 1.0, -1.0, 3.0, 1.0]
    assert kvco.rising_crossings(time, value) == pytest.approx([0.5, 2.25])
    assert kvco.rising_crossings(time, value, level=2.0) == pytest.approx([2.75])


def test_sine_frequency(tmp_path):
    time, value = written(tmp_path, samples(), started_sine(samples()))

    # Rising crossings at n/f for n = 26 to 128 in 5 to 25 ns, 102 cycles
    assert math.ceil(START_S * FREQUENCY_HZ) == 26 and math.floor(STOP_S * FREQUENCY_HZ) == 128
    inside = time >= START_S
    crossings = kvco.rising_crossings(time[inside], value[inside])
    assert len(crossings) == 103
    assert crossings[0] == pytest.approx(26 / FREQUENCY_HZ, abs=1e-15)
    assert crossings[-1] == pytest.approx(128 / FREQUENCY_HZ, abs=1e-15)

    assert kvco.frequency_mhz(time, value, START_S) == pytest.approx(5123.4, abs=0.01)


def test_unequal_half_periods():
    # Phase 2 pi x + (1 - cos 2 pi x) / 2 puts the falling crossing at x = 0.36704, not 0.5
    time = samples()
    cycle = FREQUENCY_HZ * time
    value = 0.5 * np.sin(2 * math.pi * cycle + 0.5 * (1 - np.cos(2 * math.pi * cycle)))
    falling = 0.36704
    assert 2 * math.pi * falling + 0.5 * (1 - math.cos(2 * math.pi * falling)) == pytest.approx(math.pi, abs=1e-4)

    inside = time >= START_S
    rising = kvco.rising_crossings(time[inside], value[inside])
    assert rising == pytest.approx(np.arange(26, 129) / FREQUENCY_HZ, abs=0.01e-12)
    falling_edges = kvco.rising_crossings(time[inside], -value[inside])
    assert falling_edges == pytest.approx((np.arange(26, 128) + falling) / FREQUENCY_HZ, abs=0.01e-12)
    assert kvco.frequency_mhz(time, value, START_S) == pytest.approx(5123.4, abs=0.01)


# BAD SAMPLES
def first_rising_index(value, after):
    return after + int(np.flatnonzero((value[after:-1] < 0) & (value[after + 1:] >= 0))[0])


@pytest.mark.parametrize("where", ["before a crossing", "after a crossing", "between crossings"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_value_fails(where, bad):
    time = samples()
    value = 0.5 * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    index = first_rising_index(value, round(10e-9 / STEP_S))
    index += {"before a crossing": 0, "after a crossing": 1, "between crossings": 50}[where]
    value[index] = bad
    with pytest.raises(KvcoError, match=f"value sample {index} is {bad}, not a finite number"):
        kvco.frequency_mhz(time, value, START_S)


@pytest.mark.parametrize("index", [0, 1000, 12000])
def test_non_finite_time_fails(index):
    time = samples()
    value = 0.5 * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    time[index] = math.nan
    with pytest.raises(KvcoError, match=f"time sample {index} is nan"):
        kvco.frequency_mhz(time, value, START_S)


def test_swapped_time_samples_fail():
    time = samples()
    value = 0.5 * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    time[[12000, 12001]] = time[[12001, 12000]]
    with pytest.raises(KvcoError, match="time sample 12001 at 1.2e-08 s does not follow 1.2001e-08 s"):
        kvco.frequency_mhz(time, value, START_S)


@pytest.mark.parametrize("repeat, passes", [(False, True), (True, False)])
def test_repeated_time_sample_fails(repeat, passes):
    time = samples()
    value = 0.5 * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    time[12001] = time[12000] if repeat else time[12000] + 0.001 * STEP_S
    if passes:
        assert kvco.frequency_mhz(time, value, START_S) == pytest.approx(5123.4, abs=0.01)
    else:
        with pytest.raises(KvcoError, match="time sample 12001 .* does not follow"):
            kvco.frequency_mhz(time, value, START_S)


@pytest.mark.parametrize("time_cut, value_cut", [(1, 0), (0, 1)], ids=["time shorter", "value shorter"])
def test_unequal_lengths_fail(time_cut, value_cut):
    time = samples()
    value = 0.5 * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    time, value = time[:time.size - time_cut], value[:value.size - value_cut]
    with pytest.raises(KvcoError, match=f"time has {time.size} samples, value has {value.size}"):
        kvco.frequency_mhz(time, value, START_S)


@pytest.mark.parametrize("time, value", [([], []), ([0.0], [0.1]), ([[0.0, 1e-12]], [[0.1, 0.2]])],
                         ids=["empty", "one sample", "not flat"])
def test_too_few_or_shaped_samples_fail(time, value):
    with pytest.raises(KvcoError):
        kvco.frequency_mhz(time, value, 0.0)


# NO OSCILLATION
def test_ring_that_dies_fails():
    time = samples(20e-9)
    value = np.exp(-time / 0.5e-9) * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    with pytest.raises(KvcoError, match="swing"):
        kvco.frequency_mhz(time, value, 10e-9)


def test_flat_level_fails():
    time = samples(20e-9)
    with pytest.raises(KvcoError, match="swing"):
        kvco.frequency_mhz(time, np.full_like(time, 0.3), 10e-9)


def test_oscillation_that_decays_through_the_window_fails():
    # 0.6 V at the window's start to 4 mV at its end
    time = samples()
    rate = math.log(0.6 / 0.004) / (STOP_S - START_S)
    value = 0.6 * np.exp(-rate * (time - START_S)) * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    with pytest.raises(KvcoError, match="swing falls from 1.1.* to 0.01.* V"):
        kvco.frequency_mhz(time, value, START_S)


def amplitude_step(first_v, last_v):
    # the step lies mid-window, far from the first and last five cycles
    time = samples()
    share = 0.5 * (1 + np.tanh((time - 15e-9) / 0.5e-9))
    return time, (first_v + (last_v - first_v) * share) * np.sin(2 * math.pi * FREQUENCY_HZ * time)


@pytest.mark.parametrize("first_v, last_v, passes", [
    (0.6, 0.6 * 0.51, True), (0.6, 0.6 * 0.49, False), (0.6 * 0.49, 0.6, True)],
    ids=["falls to 0.51", "falls to 0.49", "rises from 0.49"])
def test_decay_limit(first_v, last_v, passes):
    time, value = amplitude_step(first_v, last_v)
    assert kvco.DECAY_SHARE == 0.5 and kvco.DECAY_CYCLES == 5
    if passes:
        assert kvco.frequency_mhz(time, value, START_S) == pytest.approx(5123.4, abs=0.01)
    else:
        with pytest.raises(KvcoError, match="swing falls .* under 0.5 of the first"):
            kvco.frequency_mhz(time, value, START_S)


@pytest.mark.parametrize("amplitude_v, passes", [(0.101, True), (0.099, False)])
def test_amplitude_limit(amplitude_v, passes):
    time = samples()
    value = amplitude_v * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    if passes:
        assert kvco.frequency_mhz(time, value, START_S) == pytest.approx(5123.4, abs=0.01)
    else:
        with pytest.raises(KvcoError, match="swing"):
            kvco.frequency_mhz(time, value, START_S)


@pytest.mark.parametrize("stop_s, passes", [(4.3e-9, True), (4.1e-9, False)])
def test_cycle_limit(stop_s, passes):
    # Rising crossings every 0.2 ns, 21 of them in 0.1 to 4.3 ns and 20 in 0.1 to 4.1 ns
    time = samples()
    value = 0.5 * np.sin(2 * math.pi * 5e9 * time)
    if passes:
        assert kvco.frequency_mhz(time, value, 0.1e-9, stop_s) == pytest.approx(5000, abs=0.01)
    else:
        with pytest.raises(KvcoError, match="20 rising crossings"):
            kvco.frequency_mhz(time, value, 0.1e-9, stop_s)


# SETTLING
@pytest.mark.parametrize("drift_mhz, passes", [(0.48, True), (0.52, False)])
def test_drift_limit(drift_mhz, passes):
    # Each half's mean is the frequency at its centre, the centres 10 ns apart
    time = samples()
    rate_hz_per_s = drift_mhz * 1e6 / 10e-9
    value = 0.5 * np.sin(2 * math.pi * (FREQUENCY_HZ * time + rate_hz_per_s * time**2 / 2))
    if passes:
        centre_mhz = (FREQUENCY_HZ + rate_hz_per_s * 15e-9) / 1e6
        assert kvco.frequency_mhz(time, value, START_S) == pytest.approx(centre_mhz, abs=0.02)
    else:
        with pytest.raises(KvcoError, match="frequency moves"):
            kvco.frequency_mhz(time, value, START_S)


def test_window_past_the_wave_fails():
    time = samples(20e-9)
    with pytest.raises(KvcoError, match="not inside the wave"):
        kvco.frequency_mhz(time, np.sin(2 * math.pi * FREQUENCY_HZ * time), 10e-9, 25e-9)


# SLOPES
POINTS = [(vctrl, 5000 + 200 * vctrl) for vctrl in (0.0, 0.3, 0.6, 0.9, 1.2)]


def test_linear_slopes():
    slopes = kvco.local_slopes(POINTS)
    assert [(low, high) for low, high, _ in slopes] == [(0.0, 0.3), (0.3, 0.6), (0.6, 0.9), (0.9, 1.2)]
    assert [slope for _, _, slope in slopes] == pytest.approx([200] * 4)


def test_unsorted_points_give_the_same_slopes():
    assert kvco.local_slopes(POINTS[::-1]) == kvco.local_slopes([POINTS[2], POINTS[0], POINTS[4], POINTS[1], POINTS[3]])
    assert kvco.local_slopes(POINTS[::-1]) == kvco.local_slopes(POINTS)


def test_falling_frequency_gives_negative_slope():
    assert kvco.local_slopes([(0.0, 5000.0), (0.5, 4900.0)]) == [(0.0, 0.5, pytest.approx(-200))]


@pytest.mark.parametrize("points, message", [
    ([(0.3, 5060.0), (0.6, 5120.0), (0.3, 5061.0)], "appears twice"),
    ([(0.3, 5060.0)], "1 points"),
    ([(0.3, 5060.0), (0.6, math.nan)], "non-finite"),
])
def test_bad_points_fail(points, message):
    with pytest.raises(KvcoError, match=message):
        kvco.local_slopes(points)


# LIMITS
def row(kvco_mhz_per_v, code=3):
    return {"corner": "tt", "code": code, "v_low": 0.3, "v_high": 0.6, "kvco": kvco_mhz_per_v}


def test_slopes_just_past_the_limits():
    rows = [row(value) for value in (99.9, 100.0, 100.1, 399.9, 400.0, 400.1, -150.0)]
    assert [r["kvco"] for r in kvco.outside(rows, 100, 400)] == [99.9, 400.1, -150.0]


def test_outside_fails_on_a_missing_value():
    with pytest.raises(KvcoError, match="no finite kvco"):
        kvco.outside([row(200.0), {"corner": "ss", "code": 0}], 100, 400)


@pytest.mark.parametrize("order", [1, -1], ids=["lowest first", "lowest last"])
def test_extremes(order):
    rows = [row(120.0, code=0), row(250.0, code=4), row(310.0, code=7)][::order]
    lowest, highest = kvco.extremes(rows)
    assert (lowest["code"], highest["code"]) == (0, 7)


@pytest.mark.parametrize("rows", [[], [row(200.0), row(math.inf)], [row(200.0), row("fast")]])
def test_extremes_fail(rows):
    with pytest.raises(KvcoError):
        kvco.extremes(rows)
