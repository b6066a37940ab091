# Source selection

import math
from dataclasses import dataclass
from typing import Optional

from .errors import SelectionError
from .netlist import Source


@dataclass(frozen=True)
class Figures:
    source: Source
    sigma_pct: float
    headroom_v: Optional[float] = None  # least headroom over devices and corners, None if not simulated


def predicted_sigma_pct(gmid_per_v, avt_v_um, source):
    return 100.0 * gmid_per_v * avt_v_um / math.sqrt(source.area_um2)


def order_key(source):
    """Smallest gate area first, then fewer segments, shorter segments, narrower segments."""
    return (round(source.area_um2, 6), source.segments, source.length_um, source.width_um)


def meets_target(figures, target_pct):
    return figures.sigma_pct <= target_pct


def rank(figures, target_pct):
    """Candidates that meet the mismatch target, in selection order."""
    return sorted((entry for entry in figures if meets_target(entry, target_pct)),
                  key=lambda entry: order_key(entry.source))


def choose(figures, target_pct, min_headroom_v, excluded=()):
    """The candidate of least gate area that meets the target and keeps every device saturated."""
    eligible = [
        entry for entry in rank(figures, target_pct)
        if entry.source not in excluded
        and entry.headroom_v is not None and entry.headroom_v >= min_headroom_v
    ]
    if not eligible:
        raise SelectionError(
            f"no candidate meets sigma(dI/I) <= {target_pct:g} % with at least "
            f"{min_headroom_v * 1e3:g} mV of saturation headroom"
        )
    return eligible[0]
