#!/usr/bin/env python3
"""Merges the parallel fingers of every transistor in a netlist that Magic extracted, keeping every
capacitor. A transistor drawn with n fingers comes out as n devices on the same four nets; here
they become one device with the fingers' total width and junctions and nf = n, as the schematic
writes it, which cuts the simulation time of the whole converter by about half."""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parameters(words, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"no key=value in {word!r} of line {line!r}")
        found[key.lower()] = value
    return found


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"value {text!r} is not a number in line {line!r}") from None


def merge(text):
    """The netlist with parallel fingers merged, and the number of devices before and after."""
    lines, groups, order = [], {}, []
    inside = False
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            for key in order:
                lines.append(device_line(*groups[key]))
            groups, order, inside = {}, [], False
        if words and words[0][0] in "Xx" and len(words) >= 6 and MOS.match(words[5]):
            if not inside:
                raise MergeError(f"transistor outside a subcircuit: {line!r}")
            name, drain, gate, source, body, model = words[:6]
            values = parameters(words[6:], line)
            missing = [key for key in SIZES + ("l",) if key not in values]
            if missing:
                raise MergeError(f"transistor without {', '.join(missing)}: {line!r}")
            sizes = {key: number(values[key], line) for key in SIZES}
            key = (model.lower(), frozenset((drain, source)), gate, body, values["l"])
            if key not in groups:
                groups[key] = [name, drain, gate, source, body, model, values["l"], dict.fromkeys(SIZES, 0.0), 0]
                order.append(key)
            group = groups[key]
            same = drain == group[1]
            group[7]["w"] += sizes["w"]
            group[7]["ad"] += sizes["ad" if same else "as"]
            group[7]["as"] += sizes["as" if same else "ad"]
            group[7]["pd"] += sizes["pd" if same else "ps"]
            group[7]["ps"] += sizes["ps" if same else "pd"]
            group[8] += int(number(values.get("nf", "1"), line))
            continue
        lines.append(line)
    if inside:
        raise MergeError("a subcircuit has no .ends")
    before = sum(1 for line in text.split("\n") if line.split() and line.split()[0][0] in "Xx" and len(line.split()) >= 6 and MOS.match(line.split()[5]))
    after = sum(1 for line in lines if line.split() and line.split()[0][0] in "Xx" and len(line.split()) >= 6 and MOS.match(line.split()[5]))
    return "\n".join(lines), before, after


def device_line(name, drain, gate, source, body, model, length, sizes, fingers):
    values = " ".join(f"{key}={sizes[key]:.6g}" for key in ("ad", "pd", "as", "ps"))
    return f"{name} {drain} {gate} {source} {body} {model} {values} w={sizes['w']:.6g} l={length} nf={fingers}"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    source = Path(sys.argv[1])
    if not source.exists():
        raise SystemExit(f"merge_fingers: {source} is missing; run signoff extract first")
    try:
        text, before, after = merge(source.read_text())
    except MergeError as error:
        raise SystemExit(f"merge_fingers: {error}")
    if after == 0:
        raise SystemExit(f"merge_fingers: {source} holds no transistor")
    header = f"* merged by scripts/merge_fingers.py from {source.name}: {before} transistors as {after}\n"
    Path(sys.argv[2]).write_text(header + text)
    print(f"merge_fingers: {before} transistors as {after}")


if __name__ == "__main__":
    main()
