# Poly contact NPC rule

import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from elkar.rules import InputError, read_top

# The check keeps its own copy of these numbers so that a wrong number in the generators cannot hide itself.
LAYERS = {"poly": (66, 20), "licon1": (66, 44), "npc": (95, 20)}
ENCLOSURE_UM = 0.100  # licon.15


@dataclass
class Result:
    path: Path
    cell: str
    contacts: int = 0
    smallest_um: float = None
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


# Geometry

def squared_distance(point, edge):
    """Exact squared distance in database units from a point to an edge."""
    start, end = edge.p1, edge.p2
    along_x, along_y = end.x - start.x, end.y - start.y
    from_x, from_y = point.x - start.x, point.y - start.y
    length = along_x * along_x + along_y * along_y
    projection = from_x * along_x + from_y * along_y
    if length == 0 or projection <= 0:
        return from_x * from_x + from_y * from_y
    if projection >= length:
        return (point.x - end.x) ** 2 + (point.y - end.y) ** 2
    cross = from_x * along_y - from_y * along_x
    return Fraction(cross * cross, length)


def enclosure_squared(contact, npc_edges):
    """Smallest squared distance from a contact inside NPC to the edge of NPC."""
    contact_edges = list(kdb.Region(contact).edges().each())
    return min(
        min(squared_distance(first.p1, second), squared_distance(first.p2, second),
            squared_distance(second.p1, first), squared_distance(second.p2, first))
        for first in contact_edges for second in npc_edges
    )


def box_text(box):
    return f"({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g})"


# Checks

def check_file(path):
    """Check the NPC enclosure of every poly contact in a GDS file; raises InputError if the file cannot be checked."""
    layout, top = read_top(path)
    dbu = layout.dbu
    region = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*numbers))).merged()
              for name, numbers in LAYERS.items()}
    npc = region["npc"]
    contacts = sorted(region["licon1"].overlapping(region["poly"]).each(),
                      key=lambda contact: (contact.bbox().bottom, contact.bbox().left))
    result = Result(path=Path(path), cell=top.name, contacts=len(contacts))
    limit = round(ENCLOSURE_UM / dbu)
    smallest = None

    for contact in contacts:
        place = box_text(contact.bbox().to_dtype(dbu))
        alone = kdb.Region(contact)

        # Refuse contacts not wholly inside NPC
        if not (alone - npc).is_empty():
            where = "has no NPC over it" if (alone & npc).is_empty() else "lies partly outside NPC"
            result.failures.append(f"poly contact at {place} um {where}, and licon.15 needs "
                                   f"{ENCLOSURE_UM:.3f} um of NPC around it")
            continue

        # Measure to the NPC piece that holds the contact. Squared distances are kept as exact fractions,
        # so that an enclosure of exactly the limit is never rounded into a failure.
        npc_edges = list(npc.interacting(alone).edges().each())
        enclosure = enclosure_squared(contact, npc_edges)
        smallest = enclosure if smallest is None else min(smallest, enclosure)
        if enclosure < limit * limit:
            result.failures.append(f"poly contact at {place} um is enclosed by NPC by {float(enclosure) ** 0.5 * dbu:.3f} um, "
                                   f"under the {ENCLOSURE_UM:.3f} um of licon.15")

    if smallest is not None:
        result.smallest_um = float(smallest) ** 0.5 * dbu
    return result


def report(result):
    """Lines describing a checked file and its failures."""
    smallest = "none inside NPC" if result.smallest_um is None else f"{result.smallest_um:.3f} um"
    lines = [f"{result.path}: top cell {result.cell}, {result.contacts} poly contacts, smallest NPC enclosure {smallest}"]
    return lines + [f"FAIL {result.cell}: {failure}" for failure in result.failures]


def summary(result):
    contacts = f"{result.contacts} poly contact{'s' if result.contacts != 1 else ''}"
    if result.passed:
        return f"summary {result.path}: pass, {contacts}"
    return f"summary {result.path}: fail, {len(result.failures)} failure{'s' if len(result.failures) != 1 else ''}, {contacts}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkar.npc_rule",
                                     description="Check the NPC enclosure of every poly contact in GDS files (licon.15).")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    status = 0
    summaries = []
    for path in arguments.files:
        print(f"npc rule: checking {path}", flush=True)
        try:
            result = check_file(path)
        except InputError as error:
            print(f"ERROR {path}: {error}", flush=True)
            summaries.append((path, None))
            status = 2
            continue
        # Report any other exception as a check that could not run, never as a pass.
        except Exception as error:
            print(f"ERROR {path}: check stopped by {type(error).__name__}: {error}", flush=True)
            summaries.append((path, None))
            status = 2
            continue
        for line in report(result):
            print(line, flush=True)
        summaries.append((path, result))
        if not result.passed:
            status = max(status, 1)

    # Refuse a run without a single poly contact, since the layers were most likely read wrong.
    nothing = not any(result and result.contacts for _, result in summaries)
    if nothing:
        print("ERROR: no poly contact in any file, nothing to check", flush=True)
        status = 2
    for path, result in summaries:
        if result is None:
            print(f"summary {path}: error")
        elif nothing:
            print(f"summary {path}: error, nothing to check")
        else:
            print(summary(result))
    return status


if __name__ == "__main__":
    sys.exit(main())
