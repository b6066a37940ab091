# Ring oscillator clock figures

import sys
from pathlib import Path

# the post scripts run on their own, so take the shared readers from beside them
sys.path.insert(0, str(Path(__file__).resolve().parent))
from clock import clock_figures, post_main, read_waves

NAME = "ring"
DATA_FILE = "ring_waves.txt"


def figures(folder):
    path = folder / DATA_FILE
    print(f"{NAME}: reading {path}", flush=True)
    return clock_figures(read_waves(path, "the clock waveforms"), NAME)


def main(environment=None):
    return post_main(NAME, figures, environment)


if __name__ == "__main__":
    sys.exit(main())
