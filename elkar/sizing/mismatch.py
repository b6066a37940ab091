# Threshold-mismatch fit

import math
from dataclasses import dataclass

import numpy as np

from .errors import SizingError
from .spice import Deck, kit_nfet
from .targets import UNIT_CURRENT_A, corner

PAIR_SIZES_UM = ((1.0, 2.0), (2.0, 2.0), (2.0, 4.0), (4.0, 4.0), (4.0, 8.0))


@dataclass
class MismatchFit:
    avt_v_um: float
    pairs: int
    by_size: dict  # (width, length) -> (pairs, sigma of the pair difference in V, A_VT of that size in V um)


def fit_avt(differences_v, areas_um2):
    """Maximum-likelihood A_VT from zero-mean pair differences, var(dV) = 2 A_VT^2 / (W L)."""
    differences_v = np.asarray(differences_v, dtype=float)
    areas_um2 = np.asarray(areas_um2, dtype=float)
    if differences_v.size == 0 or differences_v.shape != areas_um2.shape:
        raise SizingError("the mismatch fit needs one area for every pair difference")
    return float(math.sqrt(np.mean(differences_v ** 2 * areas_um2 / 2.0)))


def pair_deck(kit, pairs_per_size, seed, corner_name="tt"):
    _, _, section, temperature = corner(corner_name)
    deck = Deck("ELKAR sizing: nfet_01v8_lvt pairs for A_VT", kit, section, temperature, seed=seed)
    deck.add("* diode-connected pairs, each device forced to the unit current")
    pairs = []
    for width, length in PAIR_SIZES_UM:
        for _ in range(pairs_per_size):
            index = len(pairs)
            nodes = (f"a{index}", f"b{index}")
            for node in nodes:
                deck.add(kit_nfet(f"X{node}", node, node, "0", width, length),
                         f"I{node} 0 {node} {UNIT_CURRENT_A:g}")
            pairs.append((width, length, nodes))
    deck.save(*(f"v({node})" for _, _, nodes in pairs for node in nodes))
    return deck, pairs


def measure_avt(kit, folder, pairs_per_size=400, seed=1, corner_name="tt"):
    """Run one deck of identically biased pairs and fit A_VT from their VGS differences."""
    deck, pairs = pair_deck(kit, pairs_per_size, seed, corner_name)
    raw = deck.run(folder, "pairs")

    differences = []
    areas = []
    by_size = {}
    for width, length, (first, second) in pairs:
        difference = raw.scalar(f"v({first})") - raw.scalar(f"v({second})")
        differences.append(difference)
        areas.append(width * length)
        by_size.setdefault((width, length), []).append(difference)

    summary = {}
    for (width, length), values in by_size.items():
        values = np.array(values)
        sigma = float(math.sqrt(np.mean(values ** 2)))
        summary[(width, length)] = (len(values), sigma, sigma * math.sqrt(width * length / 2.0))
    return MismatchFit(fit_avt(differences, areas), len(pairs), summary)
