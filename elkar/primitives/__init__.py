# ELKAR layout primitives

from .current_mirror import current_mirror, mirror_pattern
from .guard_ring import guard_ring, ring_margin_nm
from .switch_pair import switch_pair
from .unit_array import unit_array
