#!/usr/bin/env python3
"""logic bench: the trim logic with the real-number model in Icarus, and its reset test.

Both testbenches are compiled from source into the run folder ($SIGNOFF_DIR, or the folder given
as the only argument). Prints failures and unknown_outputs; a run that can't be judged prints no
figure and exits non-zero."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests/cases/model_params_tt.txt"
DESIGN = ["rtl/autreg_trim.sv", "model/autreg_model.sv", "model/autreg_model_params.sv"]
LOGIC_BENCH = "autreg_logic_tb"
RESET_BENCH = "autreg_reset_tb"
SOURCES = {
    LOGIC_BENCH: DESIGN + ["tests/rtl/autreg_logic_tb.sv"],
    RESET_BENCH: DESIGN + ["tests/rtl/autreg_reset_tb.sv"],
}
LOGIC_SUMMARY = re.compile(r"^logic bench: (\d+) passed, (\d+) failed$")
RESET_SUMMARY = re.compile(r"^reset: (\d+) unknown of (\d+) output bits$")
FAILURE = re.compile(r"^FAIL ")


def compile_bench(folder, top, sources):
    """Compiles one testbench with iverilog and returns the vvp image."""
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise SystemExit(f"logic: missing source {', '.join(missing)}")
    image = Path(folder) / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    log = Path(folder) / f"{top}.compile.log"
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise SystemExit(f"logic: {top} does not compile (exit {done.returncode}); see {log}")
    return image


def checked_run(text, status, name):
    """Refuses a run that crashed, stopped on $fatal or tripped its watchdog."""
    if re.search(r"watchdog", text, re.I):
        raise SystemExit(f"logic: the watchdog of {name} tripped")
    if status != 0:
        raise SystemExit(f"logic: {name} ended with exit {status}")
    return text


def run_bench(folder, image):
    log = Path(folder) / f"{image.stem}.log"
    with open(log, "w") as output:
        done = subprocess.run(["vvp", "-N", str(image), f"+params={PARAMS}"], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return checked_run(log.read_text(errors="replace"), done.returncode, image.stem)


def summary(text, prefix, pattern, name):
    """The single summary line of a log, as the pattern's groups of whole numbers."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise SystemExit(f"logic: {name} printed no summary line")
    if len(lines) > 1:
        raise SystemExit(f"logic: {name} printed {len(lines)} summary lines")
    found = pattern.match(lines[0])
    if not found:
        raise SystemExit(f"logic: garbled summary line from {name}: {lines[0]!r}")
    return [int(value) for value in found.groups()]


def failures(text):
    passed, failed = summary(text, "logic bench:", LOGIC_SUMMARY, LOGIC_BENCH)
    if passed + failed == 0:
        raise SystemExit(f"logic: {LOGIC_BENCH} checked nothing")

    # every failure is printed on a line of its own, so the two counts must agree
    printed = sum(1 for line in text.splitlines() if FAILURE.match(line))
    if printed != failed:
        raise SystemExit(f"logic: {LOGIC_BENCH} counts {failed} failures but prints {printed}")
    return failed


def unknown_outputs(text):
    unknown, bits = summary(text, "reset:", RESET_SUMMARY, RESET_BENCH)
    if bits == 0 or unknown > bits:
        raise SystemExit(f"logic: {RESET_BENCH} counts {unknown} unknown of {bits} bits")
    return unknown


def run_folder(arguments):
    if len(arguments) > 1:
        raise SystemExit("usage: logic.py [RUN_FOLDER]")
    if arguments:
        return Path(arguments[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise SystemExit("logic: no run folder; give one or set SIGNOFF_DIR")


def main(arguments):
    folder = run_folder(arguments).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"logic: {tool} is not on the PATH")
    if not PARAMS.is_file():
        raise SystemExit(f"logic: missing model parameters {PARAMS}")

    images = {top: compile_bench(folder, top, [ROOT / path for path in sources])
              for top, sources in SOURCES.items()}
    failed = failures(run_bench(folder, images[LOGIC_BENCH]))
    unknown = unknown_outputs(run_bench(folder, images[RESET_BENCH]))
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main(sys.argv[1:])
