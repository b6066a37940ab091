# Unit-cell sizing

from .errors import KitError, OutputError, SelectionError, SimulationError, SizingError
