#!/usr/bin/env python3
"""Count the ratio logic's outputs that differ from the decoding of the pins' code at the
end of a whole-converter run."""

import argparse
import sys
from pathlib import Path

from bench_figures import FigureError, read_values
from logic_compare import MARGIN, OUTPUTS, CompareError, read_table
from logic_unknown import DumpError, read_dump

# vcd names from the co-simulated logic, xdut.xlogic.en_s2_d and so on
VCD_PREFIX = "xdut.xlogic."
VCD_SUFFIX = "_d"


class WrongError(Exception):
    pass


def read_code(path):
    """(p, q) from the 'p q' line that the deck writes."""
    try:
        words = Path(path).read_text().split()
    except (OSError, UnicodeDecodeError) as error:
        raise WrongError(f"cannot read {path}: {error}") from None
    if len(words) != 2:
        raise WrongError(f"{path} holds '{' '.join(words)}', not 'p q'")
    code = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise WrongError(f"{path}: '{word}' is not a number") from None
        if value != round(value) or not 0 <= value <= 7:
            raise WrongError(f"{path}: '{word}' is not a three-bit code")
        code.append(int(round(value)))
    return tuple(code)


def bits_from_dump(path):
    values = read_dump(path)
    bits = {}
    for name, value in values.items():
        if not (name.startswith(VCD_PREFIX) and name.endswith(VCD_SUFFIX)):
            raise WrongError(f"{path}: unexpected variable {name}")
        bits[name[len(VCD_PREFIX):-len(VCD_SUFFIX)]] = value
    return bits


def bits_from_levels(path):
    """Analog levels of the transistor logic, as 0, 1 or x where between the bands."""
    values = read_values(path)
    if "vdd" not in values:
        raise WrongError(f"{path}: missing vdd")
    vdd = values.pop("vdd")
    if not 1.0 < vdd < 2.5:
        raise WrongError(f"{path}: supply of {vdd} V is not a corner's")
    bits = {}
    for name, level in values.items():
        if level >= (1 - MARGIN) * vdd:
            bits[name] = "1"
        elif level <= MARGIN * vdd:
            bits[name] = "0"
        else:
            bits[name] = "x"
    return bits


def wrong_outputs(bits, expected, ignore=()):
    """Names whose value is not the decoded bit; unknown values count as wrong."""
    names = [name for name in OUTPUTS if name not in ignore]
    missing = [name for name in names if name not in bits]
    if missing:
        raise WrongError(f"no value for {', '.join(missing)}")
    extra = sorted(set(bits) - set(OUTPUTS))
    if extra:
        raise WrongError(f"unexpected outputs {', '.join(extra)}")
    return [(name, bits[name], bit) for name, bit in zip(OUTPUTS, expected)
            if name in names and bits[name] != str(bit)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--vcd", help="eprvcd dump of the co-simulated logic outputs")
    source.add_argument("--levels", help="'name = volts' levels of the transistor logic")
    parser.add_argument("--code", required=True, help="file with the pins' code as 'p q'")
    parser.add_argument("--table", required=True, help="settled outputs for every code")
    parser.add_argument("--ignore", default="",
                        help="outputs left out, comma separated (the sequencer's taps in test mode)")
    arguments = parser.parse_args(argv)
    ignore = [name for name in arguments.ignore.split(",") if name]
    try:
        unknown_names = [name for name in ignore if name not in OUTPUTS]
        if unknown_names:
            raise WrongError(f"--ignore names {', '.join(unknown_names)}, not logic outputs")
        p, q = read_code(arguments.code)
        table = read_table(arguments.table)
        bits = bits_from_dump(arguments.vcd) if arguments.vcd else bits_from_levels(arguments.levels)
        wrong = wrong_outputs(bits, table[p, q], ignore)
    except (WrongError, CompareError, DumpError, FigureError, OSError) as error:
        print(f"logic_wrong: {error}", file=sys.stderr)
        return 1

    for name, value, bit in wrong:
        print(f"wrong at {p}/{q}: {name} is {value}, decoded {bit}")
    print(f"checked {len(OUTPUTS) - len(ignore)} outputs at {p}/{q}")
    print(f"wrong_outputs = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
