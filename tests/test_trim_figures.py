import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402


def log_values(offset=0.0, lsb=0.0041, bottom=1.2935, up=(0.6000, 0.6001), down=(0.6700, 0.6700)):
    found = {"found": 17, "done_level": 1.8, "initial_code": 0, "tap_time_constant_ns": 1.9}
    for code in range(32):
        threshold = bottom + lsb * code
        found[f"top_{code}"] = 1.35
        found[f"tap_{code}"] = 1.35 * (0.9 + offset) / threshold
    found["threshold_at_code"] = bottom + lsb * trim.THRESHOLD_CODE
    found["coarse_threshold_v"] = 1.2712
    found["initial_tap"] = found["tap_0"]
    found["up_tap"], found["up_final"] = up
    found["down_tap"], found["down_final"] = down
    return found


def test_known_answer():
    result = trim.figures(log_values(), 1.8)
    assert result["trim_code"] == 17
    assert result["expected_code"] == 13 + 4
    assert result["step_mv"] == pytest.approx(4.1, abs=0.01)
    assert result["threshold_0_v"] == pytest.approx(1.2935, abs=1e-5)
    assert result["threshold_31_v"] == pytest.approx(1.2935 + 31 * 0.0041, abs=1e-5)
    assert result["span_margin_mv"] == pytest.approx(1e3 * (1.2935 + 27 * 0.0041 - 1.35), abs=0.01)
    assert result["comparator_offset_mv"] == pytest.approx(0, abs=0.01)
    assert result["coarse_threshold_v"] == pytest.approx(1.2712, abs=1e-6)
    assert result["tap_error_mv"] == pytest.approx(0.1 * 1.2935 / 0.9 * ((1.2935 + 20 * 0.0041) / 1.2935), rel=1e-3)


def test_low_end_limits_margin():
    result = trim.figures(log_values(bottom=1.33), 1.8)
    assert result["span_margin_mv"] == pytest.approx(20.0, abs=0.01)


def test_worst_tap_error_either_direction():
    first = trim.figures(log_values(up=(0.6, 0.6), down=(0.6702, 0.6700)), 1.8)
    second = trim.figures(log_values(up=(0.6002, 0.6), down=(0.67, 0.67)), 1.8)
    assert first["tap_error_mv"] > 0.25 and second["tap_error_mv"] > 0.25


def test_largest_step_is_found():
    values = log_values()
    values["tap_5"] = 1.35 * 0.9 / (1.2935 + 0.0041 * 5 + 0.003)
    result = trim.figures(values, 1.8)
    assert result["step_mv"] == pytest.approx(4.1 + 3.0, abs=0.05)


def run_time_constant(ohms, farads, tmp_path):
    deck = "\n".join(["* rc", "vsource in 0 dc 1", f"r1 in tap {ohms}", f"c1 tap 0 {farads}", ".control", "op",
                      *trim.time_constant_lines("vsource", "tap"), ".endc", ".end", ""])
    (tmp_path / "rc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    return trim.values(done.stdout)["tap_time_constant_ns"]


def run_bisection(sense, tmp_path):
    """A node that is high while vout is below 1.2345 V (or above it, with sense -1), read as the
    coarse comparator's output."""
    level = "(v(vout) < 1.2345 ? 1.8 : 0)" if sense > 0 else "(v(vout) > 1.2345 ? 1.8 : 0)"
    deck = "\n".join(["* bisection", "vout_source vout 0 dc 1.35", f"bcoarse coarse 0 v={level}", "rload coarse 0 1k",
                      ".control", trim.bisection_lines("coarse", "105n", trim.COARSE_LOW, trim.COARSE_HIGH,
                                                       "coarse_threshold_v", 0.9), ".endc", ".end", ""])
    (tmp_path / "bisection.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bisection.sp"], cwd=tmp_path, capture_output=True, text=True)
    return trim.values(done.stdout)["coarse_threshold_v"]


def test_coarse_bisection_known_answer(tmp_path):
    resolution = (trim.COARSE_HIGH - trim.COARSE_LOW) / 2 ** trim.BISECTIONS
    assert run_bisection(1, tmp_path) == pytest.approx(1.2345, abs=resolution)


def test_coarse_of_wrong_sense_fails(tmp_path):
    values = log_values()
    values["coarse_threshold_v"] = run_bisection(-1, tmp_path)
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)


def test_time_constant_known_answer(tmp_path):
    assert run_time_constant(1e3, 2e-12, tmp_path) == pytest.approx(2.0, rel=0.02)
    assert run_time_constant(2e3, 2e-12, tmp_path) == pytest.approx(4.0, rel=0.02)


def test_missing_or_garbled_fails():
    values = log_values()
    del values["coarse_threshold_v"]
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)
    values = log_values()
    del values["tap_time_constant_ns"]
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)
    values = log_values()
    del values["tap_17"]
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)
    values = log_values()
    values["tap_3"], values["tap_4"] = values["tap_4"], values["tap_3"]
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)
    values = log_values()
    values["done_level"] = 0.0
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)
    values = log_values()
    values["initial_tap"] += 0.001
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)
    values = log_values()
    values["threshold_at_code"] = trim.SEARCH_HIGH - 0.0001
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)


def test_log_parser():
    text = "found = 1.700000e+01\ntap_0 = 6.1e-01\n   up_tap   =  0.6511 at= 1e-06\nnoise line\n"
    assert trim.values(text) == {"found": 17.0, "tap_0": 0.61, "up_tap": 0.6511}


def test_logic_removed_but_cells_kept():
    fragment = (Path(__file__).resolve().parents[1] / "benches/include/trim_logic.spice").read_text()
    text = trim.without_logic(fragment, 1.8)
    lines = [line.strip().lower() for line in text.split("\n") if line.strip() and not line.startswith("*")]
    assert not any(line.startswith(("a", ".model", "+")) for line in lines)
    cells = [line.split()[0] for line in lines if line.startswith("x")]
    assert cells == [line.split()[0] for line in (part.strip().lower() for part in fragment.split("\n")) if line.startswith("x")]
    assert any(line.startswith("vdrive_t4 trim_drive_t4 0 dc 0 pwl(") for line in lines)


def test_sample_run_leaves_out_the_tap_settling():
    values = log_values()
    for name in ("up_tap", "up_final", "down_tap", "down_final"):
        del values[name]
    result = trim.figures(values, 1.8, settle=False)
    assert "tap_error_mv" not in result
    assert result["coarse_threshold_v"] == pytest.approx(1.2712)
    assert result["step_mv"] == pytest.approx(4.1, abs=0.01)
    with pytest.raises(SystemExit):
        trim.figures(values, 1.8)


def test_sample_deck_has_no_settling_transient():
    parts = ("* header", "* netlist", "")
    corner = trim.measure_deck(1.8, 3.3, parts)
    sample = trim.measure_deck(1.8, 3.3, parts, settle=False)
    assert "tran 0.2n 1700n" in corner and "up_tap" in corner
    assert "tran 0.2n 1700n" not in sample and "up_tap" not in sample
    assert sample.count("repeat") == corner.count("repeat") == 2
