"""Merge the fingers of each extracted transistor into one device with nf, as the schematic writes it.

Magic writes every finger as an instance of its own, and each kit instance costs ngspice its own
parameter set, so the drawn units would add about 700 instances to every whole-converter deck.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "as", "pd", "ps", "w")


class MergeError(Exception):
    pass


def parse_parameters(words, line):
    values = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"parameter without a value: {line!r}")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"parameter {key} is not a number: {line!r}") from None
    return values


def merge(text):
    """Returns the netlist with parallel fingers merged, and the number of instances before and after."""
    lines = text.split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no subcircuit in the netlist")
    out, groups = [], {}
    before = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        before += 1
        model_index = next((i for i, word in enumerate(words) if MOS.match(word)), None)
        if model_index is None:
            out.append(line)
            continue
        if model_index != 5:
            raise MergeError(f"a transistor needs four nets before its model: {line!r}")
        drain, gate, source, body, model = words[1:6]
        values = parse_parameters(words[6:], line)
        for key in GEOMETRY + ("l",):
            if key not in values:
                raise MergeError(f"transistor without {key}: {line!r}")
        if "nf" in values or "m" in values:
            raise MergeError(f"transistor already has nf or m: {line!r}")
        key = (model, values["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": 0,
                           **{name: 0.0 for name in GEOMETRY}}
            out.append(key)
        group = groups[key]
        if drain != group["drain"]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for name in GEOMETRY:
            group[name] += values[name]
        group["fingers"] += 1
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, length, gate, body, _ = item
        group = groups[item]
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                      f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                      f"w={group['w']:.6g} l={length:.6g} nf={group['fingers']}")
    after = before - sum(group["fingers"] - 1 for group in groups.values())
    return "\n".join(merged), before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.netlist.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.netlist}: {before} instances, {after} after merging fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
