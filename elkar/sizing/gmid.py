# gm/ID sweeps

import math

import numpy as np
from scipy.interpolate import CubicSpline

from .errors import SizingError
from .netlist import stack
from .spice import Deck
from .targets import SUPPLY_V, UNIT_CURRENT_A, corner

SWEEP_START_V = 0.2
SWEEP_STEP_V = 0.005
SWEEP_POINTS = 177
SWEEP_DRAIN_V = 0.3


def sweep_deck(kit, corner_name, sources):
    _, section, _, temperature = corner(corner_name)
    deck = Deck(f"ELKAR sizing: source stacks, VGS sweep at {corner_name}", kit, section, temperature)
    deck.add(f"VDD vdd 0 {SUPPLY_V:g}", "VGS g 0 0.6")
    deck.add(f"* every stack at {SWEEP_DRAIN_V:g} V across it, its own drain source as ammeter")
    for index, source in enumerate(sources):
        deck.add(*stack(f"k{index}", f"d{index}", "g", source))
        deck.add(f"VD{index} d{index} 0 {SWEEP_DRAIN_V:g}")
    deck.save(*(f"i(vd{index})" for index in range(len(sources))))
    return deck


def gmid_at_current(vgs_v, current_a, target_a=UNIT_CURRENT_A):
    """gm/ID at one drain current from a VGS sweep, through a spline of ln(ID)."""
    vgs_v = np.asarray(vgs_v, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    if not current_a.min() < target_a < current_a.max():
        raise SizingError(
            f"the sweep spans {current_a.min():.3g} A to {current_a.max():.3g} A and misses {target_a:.3g} A"
        )

    # fit only two decades either side, clear of leakage noise
    window = (current_a > target_a / 100) & (current_a < target_a * 100)
    vgs_v = vgs_v[window]
    current_a = current_a[window]
    if vgs_v.size < 4 or np.any(np.diff(current_a) <= 0) or np.any(np.diff(vgs_v) <= 0):
        raise SizingError("the swept drain current does not rise steadily with VGS near the target")
    spline = CubicSpline(vgs_v, np.log(current_a))
    upper = int(np.searchsorted(current_a, target_a))
    low, high = vgs_v[upper - 1], vgs_v[upper]

    # bisect inside the bracketing step
    for _ in range(60):
        middle = 0.5 * (low + high)
        if spline(middle) < math.log(target_a):
            low = middle
        else:
            high = middle
    vgs = 0.5 * (low + high)
    return float(spline(vgs, 1)), float(vgs)


def sweep_gmid(kit, corner_name, sources, folder):
    """gm/ID and VGS of every source stack at the unit current, one deck per corner.

    A stack that cannot carry the unit current with its gate at VDD gets None.
    """
    deck = sweep_deck(kit, corner_name, sources)
    stop = SWEEP_START_V + SWEEP_STEP_V * (SWEEP_POINTS - 1)
    raw = deck.run(folder, f"gmid_{corner_name}",
                   analysis=f"dc VGS {SWEEP_START_V:g} {stop:g} {SWEEP_STEP_V:g}", points=SWEEP_POINTS)
    results = {}
    for index, source in enumerate(sources):
        current = -raw.vector(f"i(vd{index})")
        if current.max() < UNIT_CURRENT_A:
            results[source] = None
            continue
        try:
            results[source] = gmid_at_current(raw.scale, current)
        except SizingError as error:
            raise SizingError(f"gm/ID of {source.label} at {corner_name}: {error}") from None
    return results
