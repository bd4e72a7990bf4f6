import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_sweeps  # noqa: E402

HEADER = "time_us load_ma vout_v pulse valley_v"


def trace(tmp_path, rows, header=HEADER):
    path = tmp_path / "trace.txt"
    path.write_text("\n".join([header] + [" ".join(str(cell) for cell in row) for row in rows]) + "\n")
    return path


def steps(first_drop, second_drop):
    """Two steps from 0.1 to 1 mA, each after a valley at 1.350 V, with the given drops in mV."""
    rows = []
    for start, drop in ((0.0, first_drop), (10.0, second_drop)):
        rows += [(start + 0.05, 0.1, 1.37, 1, 1.350), (start + 0.10, 0.1, 1.36, 0, 1.350),
                 (start + 0.15, 1.0, 1.35, 0, 1.350), (start + 0.20, 1.0, 1.34, 1, 1.350 - drop / 2e3),
                 (start + 0.25, 1.0, 1.33, 1, 1.350 - drop / 1e3), (start + 0.30, 1.0, 1.34, 1, 1.349),
                 (start + 5.00, 0.1, 1.38, 1, 1.300)]
    return rows


def test_undershoot_known_answer(tmp_path):
    rows = model_sweeps.read_trace(trace(tmp_path, steps(15.0, 15.0)))
    assert model_sweeps.undershoot(rows) == pytest.approx(0.015, abs=1e-9)


@pytest.mark.parametrize("first, second", [(12.0, 20.0), (20.0, 12.0)])
def test_undershoot_takes_the_worst_step(tmp_path, first, second):
    rows = model_sweeps.read_trace(trace(tmp_path, steps(first, second)))
    assert model_sweeps.undershoot(rows) == pytest.approx(0.020, abs=1e-9)


def test_valleys_after_the_window_are_left_out(tmp_path):
    rows = model_sweeps.read_trace(trace(tmp_path, steps(15.0, 15.0)))
    # the 1.300 V valley 4.85 us after each step lies outside the 2 us window
    assert model_sweeps.undershoot(rows) < 0.02


def test_no_step_fails(tmp_path):
    rows = model_sweeps.read_trace(trace(tmp_path, [(0.05, 1.0, 1.35, 1, 1.35), (0.10, 1.0, 1.34, 1, 1.34)]))
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.undershoot(rows)


@pytest.mark.parametrize("rows, header", [
    ([(0.05, 1.0, 1.35, 1)], HEADER),
    ([(0.05, 1.0, "1.3x", 1, 1.35), (0.1, 1.0, 1.35, 1, 1.35)], HEADER),
    ([(0.05, 1.0, 1.35, 1, 1.35), (0.1, 1.0, 1.35, 1, 1.35)], "time_us vout_v"),
    ([], HEADER),
])
def test_garbled_trace_fails(tmp_path, rows, header):
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.read_trace(trace(tmp_path, rows, header))


def test_model_output_is_read_whole():
    output = "\n".join(f"{name} = 1.25" for name in model_sweeps.FIGURES)
    assert model_sweeps.parse_run(output)["model_ripple_max_mv"] == 1.25
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.parse_run(output.replace("model_ripple_max_mv = 1.25", "model_ripple_max_mv = n/a"))


def test_corner_inputs(tmp_path):
    folder = tmp_path / "tt/spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "model_params.txt").write_text("r_s1 = 20\n")
    (folder / "command.log").write_text("model_efficiency_pct = 71.6\ntrim_code = 17\n")
    assert model_sweeps.corner_inputs(tmp_path, "tt")[1] == 17
    (folder / "command.log").write_text("model_efficiency_pct = 71.6\n")
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.corner_inputs(tmp_path, "tt")
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.corner_inputs(tmp_path, "ss_hot")
