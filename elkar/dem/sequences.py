# DWA selector count sequences

import argparse
import random
from pathlib import Path

from elkar.dem.models import ELEMENTS

# Table 3, section 3.4 of the paper
PAPER_COUNTS = (1, 3, 2, 5, 3, 1, 4, 2)

RANDOM_CYCLES = 10_000
RANDOM_SEED = 8128
OVERRANGE_CYCLES = 500
OVERRANGE_SEED = 496
COUNT_LIMIT = 15


def report(text):
    print(f"sequences: {text}", flush=True)


def random_counts(cycles=RANDOM_CYCLES, seed=RANDOM_SEED):
    generator = random.Random(seed)
    return [generator.randint(0, ELEMENTS) for _ in range(cycles)]


def overrange_counts(cycles=OVERRANGE_CYCLES, seed=OVERRANGE_SEED):
    generator = random.Random(seed)
    return [generator.randint(0, COUNT_LIMIT) for _ in range(cycles)]


def write_counts(path, counts):
    path.write_text("".join(f"{count}\n" for count in counts))
    report(f"wrote {path}: {len(counts)} counts, {counts.count(0)} of 0, {counts.count(ELEMENTS)} of {ELEMENTS}, "
           f"{sum(count > ELEMENTS for count in counts)} above {ELEMENTS}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the count sequences of the DWA selector check.")
    parser.add_argument("directory", type=Path)
    args = parser.parse_args(argv)

    args.directory.mkdir(parents=True, exist_ok=True)
    write_counts(args.directory / "paper_counts.txt", list(PAPER_COUNTS))
    write_counts(args.directory / "random_counts.txt", random_counts())
    write_counts(args.directory / "overrange_counts.txt", overrange_counts())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
