# Unit-cell targets

UNIT_CURRENT_A = 2e-6
SUPPLY_V = 1.08

# Process corner, ngspice section without and with mismatch, temperature
CORNERS = (
    ("tt", "tt", "tt_mm", 27.0),
    ("ss", "ss", "ss_mm", 85.0),
    ("ff", "ff", "ff_mm", -40.0),
)
MISMATCH_CORNER = "ff"

OUTPUT_LOW_V = 0.4
OUTPUT_MID_V = 0.6
OUTPUT_HIGH_V = 0.8

SIGMA_TARGET_PCT = 0.30
CONFIRM_MIN_INSTANCES = 200
CONFIRM_INSTANCES = 400
MAX_CONFIRMATIONS = 6

# Keep 10 mV above vdsat rather than 0, because threshold mismatch of the
# cascode and of its bias diode moves the source's Vds one for one.
MIN_HEADROOM_V = 0.010

SWITCH_DROP_LIMIT_V = 0.015
COMPLIANCE_LIMIT_PCT = 0.5
UNIT_CURRENT_RANGE_UA = (1.9, 2.1)

GRID_UM = 0.005
MIN_WIDTH_UM = 0.42
LENGTH_RANGE_UM = (0.35, 20.0)


def corner_names():
    return tuple(corner[0] for corner in CORNERS)


def corner(name):
    for entry in CORNERS:
        if entry[0] == name:
            return entry
    raise KeyError(name)


def on_grid(value_um):
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6
