import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import capacitance  # noqa: E402

CORE = """* a stand-in core of plain capacitors
.subckt core vin vdrive vout vss vddl en pulse coarse sel_ref ready
cg1 g1 vss 1p
cg2 g2 vss 2p
cg3 g3 vss 0.5p
cg3s g3s vss 0.1p
cg4 g4 vss 0.25p
cgate g2 cb 0.2p
cct ct vss 0.4p
ccb cb vss 1.5p
cfly ct cb 148p
.ends core
"""


def test_known_capacitances(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    result = capacitance.measure(tmp_path, 3.3, 1.8, str(tmp_path / "header.spice"), CORE)
    assert result["gate_g1_pf"] == pytest.approx(1.0, rel=1e-3)
    assert result["gate_g2_pf"] == pytest.approx(2.2, rel=1e-3)
    assert result["gate_g4_pf"] == pytest.approx(0.25, rel=1e-3)
    # the flying capacitor drops out, the coupling to g2 stays
    assert result["plate_cb_pf"] == pytest.approx(1.7, rel=1e-3)
    assert result["plate_ct_pf"] == pytest.approx(0.4, rel=1e-3)
    assert result["gates_pf"] == pytest.approx(1.0 + 2.2 + 0.5 + 0.1 + 0.25, rel=1e-3)


def test_missing_net_or_garbled_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        capacitance.probe_netlist(CORE.replace("cb", "cx"))
    with pytest.raises(SystemExit):
        capacitance.probe_netlist(CORE.replace(".ends core", ""))
    with pytest.raises(SystemExit):
        capacitance.figures("c_g1_held = -6.28e-4\n")
    log = "\n".join(f"c_{net}_{state} = -6.28e-4" for net in capacitance.GATES for state in ("held", "forced"))
    with pytest.raises(SystemExit):
        capacitance.figures(log + "\nc_ct_plate = -1e-4\nc_cb_plate = 1e-4\n")
