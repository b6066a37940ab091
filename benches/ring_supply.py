# Ring oscillator supply sensitivity

import sys
from pathlib import Path

# the post scripts run on their own, so take the shared readers from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from clock import SIDES, post_main, supply_figures, supply_files

NAME = "ring_supply"
DATA_FILES = supply_files(NAME)


def main(environment=None):
    return post_main(NAME, lambda folder: supply_figures(folder, NAME), environment)


if __name__ == "__main__":
    sys.exit(main())
