# DAC top cell floorplan, shared by the array and the top cell

# The cascode and switch cells stand in one row under the array, the
# reference's first, then one gap, then the eight units; their drivers stand
# under them at the same pitch.
CELL_PITCH_NM = 3220
REF_X_NM = 24840
UNIT_X_NM = [28520 + index * CELL_PITCH_NM for index in range(8)]
MET2_PITCH_NM = 460


def array_port_windows():
    """x range of the met2 track on which each array port must come down."""
    windows = {f"TOP{index + 1}": (x, x + CELL_PITCH_NM) for index, x in enumerate(UNIT_X_NM)}
    windows["TOPREF"] = (REF_X_NM + MET2_PITCH_NM, REF_X_NM + CELL_PITCH_NM)
    windows["VBN"] = (REF_X_NM, REF_X_NM + MET2_PITCH_NM)
    return windows
