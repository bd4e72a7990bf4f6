#!/usr/bin/env python3
"""Plots vout and the switch gates of a regulation run: python plot_regulation.py RUN_FOLDER [PNG]."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from regulation import BOTTOM_PLATE, GATE, die_voltage  # noqa: E402


def main():
    folder = Path(sys.argv[1])
    runs = sorted(folder.rglob("regulation.raw"))
    if not runs:
        raise SystemExit(f"plot: no regulation.raw under {folder}")
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else folder / "regulation.png"
    vectors = measure.read_raw(runs[0])
    time = 1e6 * measure.vector(vectors, "time")

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(9, 7), sharex=True)
    upper.plot(time, die_voltage(vectors, "v(vout)"), linewidth=0.6)
    upper.axhline(1.32, color="gray", linestyle=":", linewidth=0.8)
    upper.axhline(1.38, color="gray", linestyle=":", linewidth=0.8)
    upper.set_ylabel("vout - vss_die (V)")
    upper.set_ylim(1.1, 1.6)
    middle.plot(time, 1e3 * measure.vector(vectors, "i(vsense)"), linewidth=0.8)
    middle.set_ylabel("load (mA)")
    lower.plot(time, die_voltage(vectors, GATE), linewidth=0.4, label="g2 (phase 1)")
    lower.plot(time, die_voltage(vectors, BOTTOM_PLATE), linewidth=0.4, label="cb")
    lower.set_ylabel("V")
    lower.set_xlabel("time after trim (us)")
    lower.legend(loc="upper right", fontsize=8)
    upper.set_title(f"regulation bench, extracted core, {runs[0].parent.name}")
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    print(f"plot: {target}")


if __name__ == "__main__":
    main()
