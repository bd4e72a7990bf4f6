import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import regulation  # noqa: E402

STEP = 1e-9
RISE = 0.08
ENABLE = 0.19e-6


def pulse_train(ramp=(1.34,)):
    """(start, valley) of every pulse of a made-up full run; the ramp's valleys cycle through ramp."""
    pulses = [(0.25e-6 + 50e-9 * index, 0.2 + 1.11 * index / 39) for index in range(40)]
    pulses += [(2.3e-6 + 200e-9 * index, 1.345) for index in range(5)]
    pulses += [(3.3e-6 + 150e-9 * index, ramp[index % len(ramp)]) for index in range(5)]
    pulses += [(4.4e-6 + 1.0e-6 * index, 1.36) for index in range(3)]
    pulses += [(6.9e-6 + 200e-9 * index, 1.32 if index == 0 else 1.345) for index in range(3)]
    return pulses


def synthetic(efficiency=0.7, vdd=3.3, ramp=(1.34,), plan=regulation.FULL, train=None, clock_pj=1.0, pulse_pj=3.0,
              ground=None):
    time = np.arange(0, plan["stop"] + STEP / 2, STEP)
    vout = np.zeros_like(time)
    gate = np.zeros_like(time)
    train = (train or pulse_train(ramp)) + [(time[-1] + STEP, 1.345)]
    for (start, low), (end, next_low) in zip(train[:-1], train[1:]):
        part = (time >= start) & (time < end)
        phase = time[part] - start
        top = low + RISE
        vout[part] = np.where(phase < 5e-9, low + RISE * phase / 5e-9, top + (next_low - top) * (phase - 5e-9) / (end - start - 5e-9))
        gate[part] = np.where(phase < 20e-9, vdd, 0.0)
    load = np.interp(time, *zip(*plan["load"])) * 1e-3
    vin = np.full_like(time, vdd)
    # die vin dips 0.12 V below and rings 0.07 V above the input in the steady 1 mA window, and
    # dips 0.5 V at start-up, outside it
    start, stop = plan["steady_1ma"]
    vin[np.argmin(np.abs(time - (start + 0.3e-6)))] -= 0.12
    vin[np.argmin(np.abs(time - (start + 0.5e-6)))] += 0.07
    vin[np.argmin(np.abs(time - 0.3e-6))] -= 0.5

    # integrators: the logic takes clock_pj every clock and pulse_pj at every pulse start, the
    # divider 10 uA, the output capacitor of 2.5 nF holds the rest of what the stage delivers, and
    # the input splits 80:20 between power stage and drivers
    def cumulative(rate):
        return np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
    starts = np.array([start for start, _ in train[:-1]])
    logic = clock_pj * 1e-12 * time / regulation.CLOCK_PERIOD + pulse_pj * 1e-12 * np.searchsorted(starts, time, "right")
    stored = 0.5 * 2.5e-9 * (vout ** 2 - vout[0] ** 2)
    useful = cumulative(vout * load) + stored
    divider = cumulative(vout * 10e-6)
    drawn = useful / efficiency - logic

    # the die's vss moves on its package leg and every die node with it
    ground = np.zeros_like(time) if ground is None else ground
    return {
        "time": time, "v(vout)": vout + ground, "v(vss_die)": ground, regulation.GATE: gate,
        "v(en)": np.where(time > ENABLE, 1.8, 0.0), "v(vddl)": np.full_like(time, 1.8), "v(vin)": vin + ground,
        regulation.PACKAGE_CURRENT: vout * load / (efficiency * vin),
        "v(q_deliver)": cumulative(load + 10e-6) + 2.5e-9 * (vout - vout[0]),
        "v(e_deliver)": useful + divider, "v(e_divider)": divider, "v(e_logic)": logic,
        "v(e_stage)": 0.8 * drawn, "v(e_drive)": 0.2 * drawn,
        "v(q_stage)": 0.8 * drawn / vdd, "v(q_drive)": 0.2 * drawn / vdd,
        regulation.BOTTOM_PLATE: np.where(time > 1e-6, -0.12, -0.25) + ground,
        regulation.SOFT: np.where(time < 1.5e-6, 1.8, 0.0),
    }


def test_known_answer():
    result = regulation.figures(synthetic(), regulation.FULL, 3.3)
    assert result["valley_min_v"] == pytest.approx(1.34, abs=1e-4)
    assert result["valley_max_v"] == pytest.approx(1.36, abs=1e-4)
    assert result["ripple_1ma_mv"] == pytest.approx(1e3 * RISE, abs=0.5)
    assert result["efficiency_pct"] == pytest.approx(70.0, abs=0.01)
    assert result["undershoot_mv"] == pytest.approx(40.0, abs=0.5)
    assert result["cb_min_v"] == pytest.approx(-0.25)
    assert result["pulse_rate_1ma_mhz"] == pytest.approx(5.0, rel=1e-3)
    assert result["soft_release_us"] == pytest.approx(1.5 - 0.19, abs=0.01)
    first_good = next(start for start, low in pulse_train() if low >= 1.32)
    assert result["startup_us"] == pytest.approx(1e6 * (first_good - ENABLE), abs=0.01)
    assert result["vin_swing_v"] == pytest.approx(0.19, abs=1e-6)


def test_figures_read_against_the_die_vss():
    time = synthetic()["time"]
    bounce = 0.2 * np.sin(2 * np.pi * time / 37e-9) + 0.05
    still, moving = regulation.figures(synthetic(), regulation.FULL, 3.3), regulation.figures(synthetic(ground=bounce), regulation.FULL, 3.3)
    for name in ("valley_min_v", "valley_max_v", "ripple_max_mv", "cb_min_v", "vin_swing_v", "undershoot_mv"):
        assert moving[name] == pytest.approx(still[name], abs=1e-9), name


@pytest.mark.parametrize("dip, peak", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_vin_swing_either_order(dip, peak):
    vectors = synthetic()
    time, vin = vectors["time"], np.full_like(vectors["time"], 3.3)
    start = regulation.FULL["steady_1ma"][0]
    vin[np.argmin(np.abs(time - (start + dip)))] = 3.3 - 0.2
    vin[np.argmin(np.abs(time - (start + peak)))] = 3.3 + 0.05
    vectors["v(vin)"] = vin
    assert regulation.figures(vectors, regulation.FULL, 3.3)["vin_swing_v"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("name", ["v(vss_die)", "v(vin)"])
def test_vin_swing_without_its_nodes_fails(name):
    vectors = synthetic()
    del vectors[name]
    with pytest.raises(measure.MeasureError):
        regulation.figures(vectors, regulation.FULL, 3.3)


def test_vin_swing_garbled_fails():
    vectors = synthetic()
    vectors["v(vin)"] = vectors["v(vin)"].copy()
    vectors["v(vin)"][vectors["time"] > regulation.FULL["steady_1ma"][0] + 0.2e-6] = np.nan
    with pytest.raises(measure.MeasureError):
        regulation.figures(vectors, regulation.FULL, 3.3)


def test_loss_budget_adds_up():
    vectors = synthetic()
    result = regulation.figures(vectors, regulation.FULL, 3.3)
    start, stop = 2.3e-6, 2.3e-6 + 200e-9 * 2
    delivered = np.interp([start, stop], vectors["time"], vectors["v(e_deliver)"])
    divider = np.interp([start, stop], vectors["time"], vectors["v(e_divider)"])
    out = 1e6 * ((delivered[1] - delivered[0]) - (divider[1] - divider[0])) / (stop - start)
    losses = sum(result[name] for name in ("loss_ratio_uw", "loss_stage_uw", "loss_driver_uw", "loss_logic_uw", "loss_divider_uw"))
    assert out / (out + losses) == pytest.approx(0.7, rel=1e-6)
    assert result["loss_divider_uw"] == pytest.approx(10e-6 * 1.385 * 1e6, rel=0.01)
    assert result["driver_capacitance_pf"] == pytest.approx(result["driver_charge_pc"] / 3.3, rel=1e-4)
    assert result["transfer_charge_pc"] == pytest.approx(0.5 * 1e12 * (1e-3 + 10e-6) * 200e-9, rel=0.02)


def test_stored_charge_counts_in_efficiency():
    # valleys that rise through the window: the output capacitor's gain is useful output
    train = pulse_train()
    train = [(start, low + (0.002 * index if 2.3e-6 <= start < 3.3e-6 else 0)) for index, (start, low) in enumerate(train)]
    assert regulation.figures(synthetic(train=train), regulation.FULL, 3.3)["efficiency_pct"] == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("clock_pj, pulse_pj", [(1.0, 3.0), (3.0, 1.0)])
def test_logic_energy_split(clock_pj, pulse_pj):
    result = regulation.figures(synthetic(clock_pj=clock_pj, pulse_pj=pulse_pj), regulation.FULL, 3.3)
    assert result["logic_clock_pj"] == pytest.approx(clock_pj, rel=0.02)
    assert result["logic_pulse_pj"] == pytest.approx(pulse_pj, rel=0.05)


@pytest.mark.parametrize("ramp", [(1.34, 1.35), (1.35, 1.34)])
def test_ripple_counts_lower_neighbour(ramp):
    result = regulation.figures(synthetic(ramp=ramp), regulation.FULL, 3.3)
    assert result["ripple_max_mv"] == pytest.approx(1e3 * (RISE + 0.01), abs=0.2)
    assert result["valley_min_v"] == pytest.approx(1.34, abs=1e-4)
    assert regulation.figures(synthetic(), regulation.FULL, 3.3)["ripple_max_mv"] == pytest.approx(1e3 * RISE, abs=0.2)


def test_efficiency_scales():
    assert regulation.figures(synthetic(0.35), regulation.FULL, 3.3)["efficiency_pct"] == pytest.approx(35.0, abs=0.01)


def test_missing_vector_fails():
    vectors = synthetic()
    del vectors["v(e_divider)"]
    with pytest.raises(measure.MeasureError):
        regulation.figures(vectors, regulation.FULL, 3.3)


def test_soft_start_never_ending_fails():
    vectors = synthetic()
    vectors[regulation.SOFT] = np.where(vectors["time"] > ENABLE, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        regulation.figures(vectors, regulation.FULL, 3.3)


def test_no_pulses_fails():
    vectors = synthetic()
    vectors[regulation.GATE] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError):
        regulation.figures(vectors, regulation.FULL, 3.3)


def test_enable_twice_fails():
    vectors = synthetic()
    vectors["v(en)"] = np.where((vectors["time"] > ENABLE) & (vectors["time"] < 1e-6) | (vectors["time"] > 2e-6), 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        regulation.figures(vectors, regulation.FULL, 3.3)


def test_mismatch_plan_reads_valleys_only():
    train = [(0.1e-6, 1.36)] + [(0.3e-6 + 0.3e-6 * index, 1.36) for index in range(2)] + [(1.0e-6 + 200e-9 * index, 1.345) for index in range(4)]
    result = regulation.figures(synthetic(plan=regulation.SHORT, train=train), regulation.SHORT, 3.3)
    assert result["valley_min_v"] == pytest.approx(1.345, abs=1e-4)
    assert result["valley_max_v"] == pytest.approx(1.36, abs=1e-4)
    assert "startup_us" not in result and "undershoot_mv" not in result and "soft_release_us" not in result
