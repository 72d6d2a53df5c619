#!/usr/bin/env python3
"""Figures computed from values that a bench deck writes into its run folder."""

import argparse
import math
import os
import sys
from pathlib import Path

AGREEMENT_MV = 2.0


class FigureError(Exception):
    pass


def read_values(path):
    values = {}
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        if not separator:
            raise FigureError(f"{path}:{number}: no '=' in '{line}'")
        name = name.strip()
        try:
            number_value = float(value)
        except ValueError:
            raise FigureError(f"{path}:{number}: '{value.strip()}' is not a number") from None
        if not math.isfinite(number_value):
            raise FigureError(f"{path}:{number}: {name} is {value.strip()}")
        if name in values:
            raise FigureError(f"{path}:{number}: {name} given twice")
        values[name] = number_value
    return values


def settled_error(above_mv, below_mv, agreement_mv=AGREEMENT_MV):
    """Worse of the errors settled from above and from below, or None where they disagree."""
    if abs(above_mv - below_mv) > agreement_mv:
        return None
    return above_mv if abs(above_mv) >= abs(below_mv) else below_mv


def settled_error_command(arguments):
    values = read_values(arguments.file)
    missing = [name for name in ("above_mv", "below_mv") if name not in values]
    if missing:
        raise FigureError(f"{arguments.file}: missing {', '.join(missing)}")
    above, below = values["above_mv"], values["below_mv"]
    print(f"gap_mv = {abs(above - below):.3f}")
    error = settled_error(above, below)
    if error is None:
        raise FigureError(f"settled errors {above:.2f} mV and {below:.2f} mV differ by more "
                          f"than {AGREEMENT_MV} mV, so the output has not settled")
    print(f"err_mv = {error:.3f}")


def unknown_levels(levels, vdd):
    """Logic nets whose level lies between 10 % and 90 % of the supply."""
    if vdd <= 0:
        raise FigureError(f"supply of {vdd} V")
    return sorted(name for name, level in levels.items() if 0.1 * vdd < level < 0.9 * vdd)


def unknown_levels_command(arguments):
    values = read_values(arguments.file)
    if "vdd" not in values:
        raise FigureError(f"{arguments.file}: missing vdd")
    vdd = values.pop("vdd")
    if len(values) != arguments.outputs:
        raise FigureError(f"{arguments.file}: {len(values)} logic levels, expected {arguments.outputs}")
    unknown = unknown_levels(values, vdd)
    if unknown:
        print(f"between the rails: {' '.join(unknown)}", file=sys.stderr)
    print(f"unknown_outputs = {len(unknown)}")


def read_traces(path, count):
    """Columns of an ngspice wrdata file, as one time vector and count signal vectors."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise FigureError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
        if len(row) != 2*count or not all(math.isfinite(value) for value in row):
            raise FigureError(f"{path}:{number}: expected {2*count} finite columns, got '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two rows")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise FigureError(f"{path}: time does not rise")
    return time, [[row[2*index + 1] for row in rows] for index in range(count)]


def rising_crossings(time, signal, supply):
    """Times where the signal rises through half the supply, interpolated between points."""
    margin = [value - rail/2 for value, rail in zip(signal, supply)]
    crossings = []
    for index in range(1, len(time)):
        before, after = margin[index - 1], margin[index]
        if before < 0 <= after:
            fraction = -before/(after - before)
            crossings.append(time[index - 1] + fraction*(time[index] - time[index - 1]))
    return crossings


def enable_clocks(time, supply, reset, clock, enable):
    """Rising clock edges after the power-on reset's release up to the enable's rise."""
    releases = rising_crossings(time, reset, supply)
    enables = rising_crossings(time, enable, supply)
    if not releases:
        raise FigureError("the power-on reset never releases")
    if not enables:
        raise FigureError("the enable never rises")
    release, enabled = releases[0], enables[0]
    if enabled <= release:
        raise FigureError(f"the enable rises at {enabled:.4g} s, before the reset releases at {release:.4g} s")
    return sum(1 for edge in rising_crossings(time, clock, supply) if release < edge < enabled)


def enable_clocks_command(arguments):
    time, (supply, reset, clock, enable) = read_traces(arguments.file, 4)
    print(f"enable_clocks = {enable_clocks(time, supply, reset, clock, enable)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    settled = commands.add_parser("settled-error", help="test_ratio: worse of the two settled errors")
    settled.add_argument("file", nargs="?", default=None)
    settled.set_defaults(run=settled_error_command, default_file="ratio_errors.txt")
    levels = commands.add_parser("unknown-levels", help="logic outputs as transistors left between the rails")
    levels.add_argument("file", nargs="?", default=None)
    levels.add_argument("--outputs", type=int, required=True)
    levels.set_defaults(run=unknown_levels_command, default_file="logic_levels.txt")
    clocks = commands.add_parser("enable-clocks", help="clock edges from the power-on reset to EN_S2")
    clocks.add_argument("file", nargs="?", default=None)
    clocks.set_defaults(run=enable_clocks_command, default_file="enable.txt")
    arguments = parser.parse_args(argv)
    if arguments.file is None:
        arguments.file = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.default_file
    try:
        arguments.run(arguments)
    except (FigureError, OSError) as error:
        print(f"bench_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
