# Sizing errors


class SizingError(Exception):
    """Any failure of the unit-cell sizing run."""


class KitError(SizingError):
    """The PDK, its combined library or a model card cannot be used."""


class SimulationError(SizingError):
    """ngspice failed or wrote no result."""


class OutputError(SimulationError):
    """An ngspice result file is garbled or cut short."""


class SelectionError(SizingError):
    """No candidate meets the sizing targets, or a request breaks a sizing rule."""
