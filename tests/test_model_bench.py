import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

VDD = 3.3
PERIOD = 50e-9


def printed():
    found = {"r_s1": 20.0, "r_s2": 15.0, "r_s3": 21.0, "r_s4": 9.0,
             "c_top_plate": 0.5e-12, "c_bottom_plate": 1.6e-12, "c_top_differential": 155e-12, "c_output": 2.5e-9,
             "divider_supply_current": 0.25e-6, "divider_current": 9.6e-6,
             "threshold": 1.36, "ratio_middle": 0.66, "tap_code0": 0.9366, "tap_code31": 0.852,
             "energy_below": 0.40e-12, "energy_above": 0.36e-12,
             "s3_off": 111.2e-9, "s4_off": 111.0e-9, "s1_on": 113.0e-9, "s2_on": 113.4e-9,
             "s1_off": 136.0e-9, "s2_off": 135.8e-9, "s3_on": 137.9e-9, "s4_on": 137.5e-9}
    # 3.2 pF of gate charge a pulse and 0.2 uA through the drivers, 0.1 uA through the stage
    pulsed_time, idle_time = (model.PULSES - 1) * PERIOD, model.IDLE * PERIOD
    found["q_drive_start"] = 1e-9
    found["q_drive_pulsed"] = 1e-9 + (model.PULSES - 1) * 3.2e-12 * VDD + 0.2e-6 * pulsed_time
    found["q_drive_end"] = found["q_drive_pulsed"] + 0.2e-6 * idle_time
    found["q_stage_pulsed"] = 5e-9
    found["q_stage_end"] = 5e-9 + 0.1e-6 * (idle_time - 2 * PERIOD)
    # 1.5 pJ a pulse and 0.02 pJ a clock from vddl in the core
    found["e_logic_start"] = 2e-12
    found["e_logic_pulsed"] = 2e-12 + (model.PULSES - 1) * (1.5e-12 + 0.02e-12)
    found["e_logic_end"] = found["e_logic_pulsed"] + model.IDLE * 0.02e-12
    return found


def test_known_answer():
    p = model.parameters(printed(), VDD)
    assert (p["r_s1"], p["r_s2"], p["r_s3"], p["r_s4"]) == (20.0, 15.0, 21.0, 9.0)
    assert p["c_fly"] == pytest.approx(154.5e-12, rel=1e-9)
    assert p["c_top"] == pytest.approx(0.5e-12) and p["c_bottom"] == pytest.approx(1.6e-12)
    assert p["c_out"] == pytest.approx(2.5e-9)
    assert p["c_gate"] == pytest.approx(3.2e-12, rel=1e-6)
    assert p["i_quiescent"] == pytest.approx(0.55e-6, rel=1e-6)
    assert p["e_pulse"] == pytest.approx(1.5e-12, rel=1e-6)
    assert p["e_clock"] == pytest.approx(0.40e-12, rel=1e-6)
    assert p["t_dead"] == pytest.approx(2.25e-9, rel=1e-6)
    assert p["t_cmp"] == pytest.approx(0.35e-9, rel=1e-6)
    assert p["offset"] == pytest.approx(0.9 - 1.36 * 0.66, rel=1e-9)
    assert p["ratio_code0"] == pytest.approx(0.9366 / 1.35)
    assert p["ratio_step"] == pytest.approx((0.852 - 0.9366) / 1.35 / 31)
    assert p["r_divider"] == pytest.approx(1.35 / 9.6e-6)


def test_offset_sign_follows_the_threshold():
    found = printed()
    found["threshold"] = 1.30
    assert model.parameters(found, VDD)["offset"] > 0
    found["threshold"] = 1.40
    assert model.parameters(found, VDD)["offset"] < 0


def test_dead_time_takes_the_later_switch():
    found = printed()
    found["s1_on"], found["s2_on"] = found["s2_on"], found["s1_on"]
    assert model.parameters(found, VDD)["t_dead"] == pytest.approx(2.25e-9, rel=1e-6)


@pytest.mark.parametrize("name, value", [("s1_off", 112e-9), ("s2_on", 140e-9), ("r_s3", -21.0),
                                         ("tap_code31", 0.95), ("divider_current", -9.6e-6)])
def test_impossible_figures_fail(name, value):
    found = printed()
    found[name] = value
    with pytest.raises(model.BenchError):
        model.parameters(found, VDD)


@pytest.mark.parametrize("name", ["r_s4", "threshold", "e_logic_end", "c_top_differential"])
def test_missing_figure_fails(name):
    found = printed()
    del found[name]
    with pytest.raises(model.BenchError):
        model.parameters(found, VDD)


def test_model_output_is_read_whole():
    lines = [f"{name} = 1.5" for name in model.MODEL_FIGURES]
    assert model.model_figures("\n".join(lines))["model_efficiency_pct"] == 1.5
    with pytest.raises(model.BenchError):
        model.model_figures("\n".join(lines[1:]))
    with pytest.raises(model.BenchError):
        model.model_figures("model_efficiency_pct = 7l.2\n" + "\n".join(lines[1:]))
