# DWA selector against its reference

import argparse
import sys
from pathlib import Path

from elkar.dem.models import ELEMENTS, CountError, dwa


class Mismatch(Exception):
    pass


def report(text):
    print(f"compare: {text}", flush=True)


def bit_string(selection):
    return "".join("1" if element in selection else "0" for element in reversed(range(ELEMENTS)))


def describe(bits):
    # name the elements 1 to 8, as the DAC's documents do; bit k of the selects is element k + 1
    chosen = sorted(ELEMENTS - k for k, bit in enumerate(bits) if bit == "1")
    if not chosen:
        return f"no element ({bits})"
    noun = "element" if len(chosen) == 1 else "elements"
    return f"{noun} {' '.join(map(str, chosen))} ({bits})"


def read_counts(path):
    counts = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            counts.append(int(line))
        except ValueError:
            raise Mismatch(f"line {number} of {path} is not a count: {line!r}") from None
    return counts


def compare(counts, lines, clamp=False):
    """Raise Mismatch at the first cycle where the RTL lines leave the DWA reference.

    Cycle 1 is the first count after reset. A line holds sel[7:0], element 7 first.
    """
    # work out the reference selections
    driven = [min(count, ELEMENTS) for count in counts] if clamp else counts
    try:
        expected = [bit_string(selection) for selection in dwa(driven)]
    except CountError as error:
        raise Mismatch(f"the count file is out of range at {error}") from None

    # check each cycle the RTL wrote
    for cycle, (count, line, wanted) in enumerate(zip(counts, lines, expected), start=1):
        if set(line) & set("xXzZ"):
            raise Mismatch(f"cycle {cycle}: the RTL line {line!r} holds x or z")
        if len(line) != ELEMENTS or set(line) - {"0", "1"}:
            raise Mismatch(f"cycle {cycle}: the RTL line {line!r} is not {ELEMENTS} bits")
        if line != wanted:
            raise Mismatch(f"cycle {cycle}: count {count}: the RTL selects {describe(line)} "
                           f"where the DWA reference selects {describe(wanted)}")

    # check the number of lines
    if len(lines) < len(expected):
        raise Mismatch(f"cycle {len(lines) + 1}: the RTL output is missing, it ends after {len(lines)} lines "
                       f"of {len(expected)}")
    if len(lines) > len(expected):
        raise Mismatch(f"cycle {len(expected) + 1}: the RTL output has an extra line {lines[len(expected)]!r} "
                       f"after the {len(expected)} counts")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the DWA selector's output cycle by cycle with the reference.")
    parser.add_argument("counts", type=Path, help="one count a line, as driven")
    parser.add_argument("selections", type=Path, help="one selection a line, sel[7:0] with element 7 first")
    parser.add_argument("--clamp", action="store_true", help="clamp counts above 8 to 8 for the reference")
    args = parser.parse_args(argv)

    # read both files and compare them
    try:
        if not args.counts.is_file():
            raise Mismatch(f"the count file {args.counts} does not exist")
        if not args.selections.is_file():
            raise Mismatch("the file does not exist")
        counts = read_counts(args.counts)
        if not counts:
            raise Mismatch(f"the count file {args.counts} holds no counts")
        lines = args.selections.read_text().splitlines()
        compare(counts, lines, clamp=args.clamp)
    except Mismatch as error:
        print(f"compare: FAIL {args.selections}: {error}", file=sys.stderr, flush=True)
        return 1

    report(f"{args.selections}: {len(lines)} cycles agree with the DWA reference")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
