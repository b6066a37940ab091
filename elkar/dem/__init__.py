# Dynamic element matching

from elkar.dem.models import ELEMENTS, CountError, cla, der, dwa, ila_addition, ila_rotation

__all__ = ["ELEMENTS", "CountError", "cla", "der", "dwa", "ila_addition", "ila_rotation"]
