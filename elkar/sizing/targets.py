# Unit-cell targets

UNIT_CURRENT_A = 2e-6
SUPPLY_V = 1.08

# Process corner, ngspice section without and with mismatch, temperature
CORNERS = (
    ("tt", "tt", "tt_mm", 27.0),
    ("ss", "ss", "ss_mm", 85.0),
    ("ff", "ff", "ff_mm", -40.0),
    # the crossings, where the threshold is highest and lowest
    ("ss_cold", "ss", "ss_mm", -40.0),
    ("ff_hot", "ff", "ff_mm", 85.0),
)
MISMATCH_CORNER = "ff"
# The switch's on drop is held to its limit at the specification's corners.
# At the crossings the headroom of the top segment and the cascode, which
# the drop comes out of, is what is judged.
DROP_CORNERS = ("tt", "ss", "ff")

# The cascode bias branch as dac_bias draws it: a copy of the source stack
# with each segment at half its W and half its L (the stack's W/L at a quarter
# of its gate area), and a PMOS mirror of W 4 um, L 2 um a side into the diode.
COPY_SCALE = 0.5
MIRROR_WIDTH_UM = 4.0
MIRROR_LENGTH_UM = 2.0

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

SWITCH_DROP_LIMIT_V = 0.015  # at DROP_CORNERS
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
