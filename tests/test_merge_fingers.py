import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

FINGERS = """.subckt stage vin ct g1 cb g2 vout vss
X0 ct g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 pd=10.3 as=2.9 ps=20.6 w=10 l=0.5
X1 vin g1 ct vin sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.6 as=1.5 ps=10.3 w=10 l=0.5
X2 ct g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=0.5
X3 cb g2 vout vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 cb g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 ct cb sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 ct vss 1e-15
.ends stage"""


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def test_parallel_fingers_merge_with_their_junctions():
    text, before, after = merge_fingers.merge(FINGERS)
    assert (before, after) == (5, 3)
    s1 = next(words for words in devices(text) if words[2] == "g1")
    values = dict(word.split("=") for word in s1[6:])
    assert float(values["w"]) == pytest.approx(30)
    assert values["nf"] == "3"
    assert float(values["ad"]) == pytest.approx(1.5 + 1.5 + 1.5)
    assert float(values["as"]) == pytest.approx(2.9 + 2.9 + 1.5)
    assert float(values["pd"]) == pytest.approx(10.3 * 3)


def test_other_nets_stay_apart_and_capacitors_stay():
    text, _, _ = merge_fingers.merge(FINGERS)
    sources = sorted(words[3] for words in devices(text) if words[2] == "g2")
    assert sources == ["vout", "vss"]
    assert "Cw0 ct vss 1e-15" in text and "X5 ct cb sky130_fd_pr__cap_mim_m3_1" in text
    assert text.rstrip().endswith(".ends stage")


def test_garbled_or_unsized_transistor_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(FINGERS.replace("w=10 l=0.5\nX1", "w=ten l=0.5\nX1"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(FINGERS.replace(" ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5\nX4", " w=10 l=0.5\nX4"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(FINGERS.replace(".ends stage", ""))
