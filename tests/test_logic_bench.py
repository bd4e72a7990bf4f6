import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_answer():
    assert logic.failures(case("logic_bench_failures.log")) == 3
    assert logic.unknown_outputs(case("logic_reset.log")) == 1


def test_clean_summary_is_zero():
    assert logic.failures("logic bench: 5628 passed, 0 failed\n") == 0


def test_garbled_summary_fails():
    with pytest.raises(SystemExit):
        logic.failures(case("logic_bench_garbled.log"))
    with pytest.raises(SystemExit):
        logic.unknown_outputs("reset: none unknown of 11 output bits\n")


def test_missing_summary_fails():
    with pytest.raises(SystemExit):
        logic.failures(case("logic_bench_missing.log"))
    with pytest.raises(SystemExit):
        logic.unknown_outputs("outputs after reset: en 0 sel_ref 0 trim 10000 busy 0 done 0\n")


def test_summary_disagreeing_with_printed_failures_fails():
    text = case("logic_bench_failures.log").replace("3 failed", "2 failed")
    with pytest.raises(SystemExit):
        logic.failures(text)


def test_watchdog_trip_fails():
    with pytest.raises(SystemExit):
        logic.checked_run(case("logic_bench_watchdog.log"), 0, "autreg_logic_tb")
    with pytest.raises(SystemExit):
        logic.checked_run("logic bench: 10 passed, 0 failed\n", 1, "autreg_logic_tb")


def test_compile_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = {logic.LOGIC_BENCH: [CASES / "logic_broken_tb.sv"], logic.RESET_BENCH: []}
    monkeypatch.setattr(logic, "SOURCES", broken)
    with pytest.raises(SystemExit) as failure:
        logic.main([str(tmp_path)])
    assert "does not compile" in str(failure.value)
    assert capsys.readouterr().out == ""
