# SKY130 technology for laygo2

from . import rules
from .gds import GdsWriter, write_gds
from .grids import placement_grid, routing_grid
from .layers import GDS_LAYERS, gds_layer
from .templates import mim_cap, nmos_lvt, ntap, pmos_lvt, poly_res, ptap, via_stack
