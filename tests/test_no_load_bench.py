import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import no_load  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = """* no_load: both supplies over one whole skip period, no load current
.include ../circuits/autreg.spice

.param vdd=3.3 vddl=1.8

vsource vsource 0 {vdd}
.end
"""


def case(name):
    return (CASES / name).read_text()


def deck(text=DECK):
    return no_load.converter_deck(text, "/run/header.spice", "/run/cells.spice", 3.6, 1.89)


def test_converter_deck_known_answer():
    lines = deck().split("\n")
    assert lines[0].startswith("* no_load")
    assert lines[1:4] == ['.include "/run/header.spice"', '.include "/run/cells.spice"',
                          f'.include "{no_load.TOP}"']
    assert ".param vdd=3.6 vddl=1.89" in lines
    assert not any("../circuits" in line or "vdd=3.3" in line for line in lines)
    assert "vsource vsource 0 {vdd}" in lines


def test_project_deck_is_accepted():
    text = no_load.converter_deck(no_load.DECK.read_text(), "h.spice", "n.spice", 3.3, 1.8)
    assert f'.include "{no_load.TOP}"' in text
    assert f'.include "{no_load.SUPPLY}"' in text
    assert "include/board_supply.spice\n" not in text.replace(str(no_load.SUPPLY), "")
    assert ".param vdd=3.3 vddl=1.8" in text


def test_supply_include_is_made_absolute():
    text = DECK.replace("\n.param", "\n.include include/board_supply.spice\n.param")
    lines = deck(text).split("\n")
    assert f'.include "{no_load.SUPPLY}"' in lines
    assert ".include include/board_supply.spice" not in lines
    assert no_load.SUPPLY.is_file()


@pytest.mark.parametrize("changed", [
    DECK.replace(".include ../circuits/autreg.spice\n", ""),
    DECK.replace("../circuits/autreg.spice", "../circuits/autreg_old.spice"),
    DECK.replace(".include ../circuits/autreg.spice", ".include ../circuits/autreg.spice\n.include ../circuits/autreg.spice"),
    DECK.replace(".param vdd=3.3 vddl=1.8\n", ""),
    DECK.replace(".param vdd=3.3 vddl=1.8", ".param vdd=3.3"),
    DECK.replace(".param vdd=3.3 vddl=1.8", ".param vdd=3.3 vddl=1.8 vref=0.9"),
    DECK.replace(".param vdd=3.3 vddl=1.8", ".param vdd=3.3 vddl=1.8\n.include ../circuits/divider.spice"),
    DECK.replace(".param vdd=3.3 vddl=1.8", ".param vdd=3.3 vddl=1.8\n.include include/board_supply.spice\n"
                 ".include include/board_supply.spice"),
    DECK.replace(".param vdd=3.3 vddl=1.8", ".param vdd=3.3 vddl=1.8\n.include include/other_supply.spice"),
])
def test_changed_deck_fails(changed):
    with pytest.raises(SystemExit):
        deck(changed)


def test_figures_known_answer():
    found = no_load.figures(case("no_load_converter.log"), case("no_load_logic.log"), 1.8)
    assert found["converter_power_uw"] == pytest.approx(32.162212744)
    assert found["logic_power_uw"] == pytest.approx(0.55782542857)
    assert found["power_uw"] == pytest.approx(32.72003817257)
    assert found["skip_period_us"] == pytest.approx(13.95026594)


def test_logic_deck_window_and_sense():
    text = no_load.logic_deck("/run/header.spice", "/kit/cells.spice", "/build/autreg_trim.spice", 1.71)
    periods = (no_load.WINDOW[1] - no_load.WINDOW[0]) / no_load.CLOCK_PERIOD
    assert periods == pytest.approx(round(periods)) and round(periods) >= 10
    assert no_load.WINDOW[0] > no_load.RESET_END + 2 * no_load.CLOCK_PERIOD
    assert "vsense vlogic vddl_logic 0" in text
    assert "be_logic 0 e_logic i=v(vddl_logic)*i(vsense)" in text
    assert "meas tran logic_start find v(e_logic) at=300n" in text
    assert "meas tran logic_end find v(e_logic) at=1000n" in text
    assert "let logic_power_uw = 1e6 * (logic_end - logic_start) / 7e-07" in text
    assert "vlogic vlogic 0 1.71" in text and "vtester vtester 0 1.71" in text
    assert "vdrive_clk drive_clk 0 pulse(0 1.71 20n 1n 1n 24n 50n)" in text
    assert "xbuffer_clk drive_clk 0 0 vtester vtester clk sky130_fd_sc_hd__buf_2" in text


def test_logic_outputs_away_from_reset_fail():
    text = case("no_load_logic.log")
    with pytest.raises(SystemExit):
        no_load.logic_figures(text.replace("t4_level            =  1.800000e+00", "t4_level = 4.6e-09"), 1.8)
    with pytest.raises(SystemExit):
        no_load.logic_figures(text.replace("en_level            =  4.672138e-09", "en_level = 1.8"), 1.8)


def test_missing_output_fails():
    converter, logic = case("no_load_converter.log"), case("no_load_logic.log")
    with pytest.raises(SystemExit):
        no_load.figures("", logic, 1.8)
    with pytest.raises(SystemExit):
        no_load.figures(converter, "", 1.8)
    with pytest.raises(SystemExit):
        no_load.figures(converter.replace("power_uw", "power"), logic, 1.8)
    with pytest.raises(SystemExit):
        no_load.figures(converter, logic.replace("busy_level", "busy"), 1.8)


def test_garbled_output_fails():
    converter, logic = case("no_load_converter.log"), case("no_load_logic.log")
    with pytest.raises(SystemExit):
        no_load.figures(converter.replace("3.2162212744e+01", "nan"), logic, 1.8)
    with pytest.raises(SystemExit):
        no_load.figures(converter.replace("3.2162212744e+01", "3.21.62e+01"), logic, 1.8)
    with pytest.raises(SystemExit):
        no_load.figures(converter + "power_uw = 3.1e+01\n", logic, 1.8)
    with pytest.raises(SystemExit):
        no_load.figures(converter, logic.replace("5.5782542857e-01", "-5.5782542857e-01"), 1.8)
    with pytest.raises(SystemExit):
        no_load.figures(converter.replace("3.2162212744e+01", "-3.2162212744e+01"), logic, 1.8)


def test_missing_netlist_prints_nothing(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_VDDL", "1.8"), ("PDK_ROOT", tmp_path)):
        monkeypatch.setenv(name, str(value))
    kit = tmp_path / no_load.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("* cells\n")
    monkeypatch.setattr(no_load, "NETLIST", tmp_path / "absent.spice")
    with pytest.raises(SystemExit) as failure:
        no_load.main()
    assert "make all" in str(failure.value)
    assert capsys.readouterr().out == ""


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        no_load.main()
