import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def write_raw(path, vectors, points=None, drop_bytes=0):
    names = list(vectors)
    count = len(vectors[names[0]]) if points is None else points
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - drop_bytes])


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(vout)": 1.0 + time * 1e5})
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["time"], time)
    assert np.allclose(vectors["v(vout)"], 1.0 + time * 1e5)


def test_raw_truncated_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(vout)": time}, drop_bytes=8)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_raw_garbled_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "a.raw")
    with pytest.raises(FileNotFoundError):
        measure.read_raw(tmp_path / "missing.raw")


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        measure.vector({"time": np.zeros(2)}, "v(vout)")


def test_rising_edges_only_rising():
    time = np.arange(0, 100e-9, 0.1e-9)
    clock = np.where(np.mod(time, 50e-9) < 25e-9, 1.8, 0.0)
    clock[0] = 0.0
    edges = measure.rising_edges(time, clock, 0.9)
    assert np.allclose(edges, [0.05e-9, 50.05e-9], atol=0.2e-9)


def linear_valleys(levels, period=200e-9, rise=100e-3, step=0.5e-9):
    """vout rests at levels[0] until the first pulse at one period. Pulse k starts from the valley
    levels[k], rises by rise within 5 ns, then falls linearly to levels[k + 1] at the next pulse."""
    time = np.arange(0, (len(levels) + 1) * period - step / 2, step)
    vout = np.full_like(time, levels[0])
    for index, start in enumerate(levels[:-1]):
        part = (time >= (index + 1) * period) & (time < (index + 2) * period)
        phase = time[part] - (index + 1) * period
        top = start + rise
        vout[part] = np.where(phase < 5e-9, start + rise * phase / 5e-9,
                              top + (levels[index + 1] - top) * (phase - 5e-9) / (period - 5e-9))
    vout[time >= len(levels) * period] = levels[-1]
    pulses = (np.arange(len(levels) - 1) + 1) * period
    return time, vout, pulses


@pytest.mark.parametrize("levels", [[1.35, 1.34, 1.36, 1.33, 1.35, 1.35], [1.35, 1.36, 1.34, 1.37, 1.35, 1.35]])
def test_valleys_known(levels):
    time, vout, pulses = linear_valleys(levels)
    found_times, found = measure.valleys(time, vout, pulses, 20e-9, 3e-9)
    assert np.allclose(found, levels[:-1], atol=1e-4)
    assert np.allclose(found_times[1:], pulses[1:], atol=1e-9)


def test_pulse_ripple_takes_lower_valley():
    levels = [1.35, 1.33, 1.35, 1.35, 1.35, 1.35]
    time, vout, pulses = linear_valleys(levels, rise=0.1)
    ripple = measure.pulse_ripple(time, vout, pulses, 20e-9, 3e-9)
    assert ripple == pytest.approx(0.12, abs=1e-3)
    levels.reverse()
    time, vout, pulses = linear_valleys(levels, rise=0.1)
    assert measure.pulse_ripple(time, vout, pulses, 20e-9, 3e-9) == pytest.approx(0.12, abs=1e-3)


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_peak_to_peak_known(phase):
    time = np.linspace(0, 1e-6, 10001)
    ring = 3.3 + 0.1 * np.sin(2 * np.pi * time / 0.1e-6 + phase) + np.where(time < 0.2e-6, 0.4, 0.0)
    ring[np.argmin(np.abs(time - 0.7e-6))] -= 0.2
    assert measure.peak_to_peak(time, ring, 0.25e-6, 0.95e-6) == pytest.approx(0.3, abs=1e-3)
    assert measure.peak_to_peak(time, ring, 0.0, 1e-6) == pytest.approx(0.7, abs=1e-3)


def test_peak_to_peak_bad_input_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, time, 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, np.full_like(time, np.nan), 0, 1e-6)


def test_too_few_pulses_fails():
    time, vout, pulses = linear_valleys([1.35, 1.35, 1.35])
    with pytest.raises(measure.MeasureError):
        measure.pulses_inside(pulses, 0, 1)


def test_energy_linear_exact():
    time = np.linspace(0, 1e-6, 101)
    power = 1e-3 + time * 1e3
    assert measure.energy(time, power, 0.25e-6, 0.75e-6) == pytest.approx(1e-3 * 0.5e-6 + 1e3 * (0.75e-6 ** 2 - 0.25e-6 ** 2) / 2, rel=1e-9)


def test_energy_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, time, 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, time, 0.5e-6, 0.4e-6)


def test_efficiency_counts_both_supplies():
    assert measure.efficiency(1.35e-9, [1.5e-9, 0.09e-9]) == pytest.approx(100 * 1.35 / 1.59, rel=1e-9)
    assert measure.efficiency(1.35e-9, [0.09e-9, 1.5e-9]) == pytest.approx(100 * 1.35 / 1.59, rel=1e-9)


def test_efficiency_without_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.efficiency(1e-9, [0.0])
    with pytest.raises(measure.MeasureError):
        measure.efficiency(1e-9, [2e-9, -1e-9])


def test_growth_reads_integrator():
    time = np.linspace(0, 1e-6, 101)
    charge = 2e-3 * time
    assert measure.growth(time, charge, 0.25e-6, 0.75e-6) == pytest.approx(1e-9, rel=1e-9)
    assert measure.growth(time, -charge, 0.25e-6, 0.75e-6) == pytest.approx(-1e-9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.growth(time, charge, 0.75e-6, 0.25e-6)
    with pytest.raises(measure.MeasureError):
        measure.growth(time, np.full_like(time, np.nan), 0.25e-6, 0.75e-6)


def test_settle_time():
    times = np.array([1e-6, 2e-6, 3e-6, 4e-6])
    assert measure.settle_time(times, np.array([1.0, 1.33, 1.31, 1.34]), 1.32, 0.5e-6) == pytest.approx(3.5e-6)
    assert measure.settle_time(times, np.array([1.33, 1.34, 1.35, 1.34]), 1.32, 0.5e-6) == pytest.approx(0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, np.array([1.33, 1.34, 1.35, 1.30]), 1.32, 0)
