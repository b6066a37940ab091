# SKY130 design rules

# Values in um from the kit's periphery rule manual, named after the rule.
# Where a rule gives a larger enclosure on one pair of sides, the larger
# value is the *_ONE_SIDE_UM constant.

# Grid
GRID_UM = 0.005  # x.1b

# Diffusion and tap
DIFFTAP_1_WIDTH_UM = 0.15  # difftap.1
DIFFTAP_2_CHANNEL_WIDTH_UM = 0.42  # difftap.2
DIFFTAP_3_SPACE_UM = 0.27  # difftap.3

# N-well
NWELL_1_WIDTH_UM = 0.84  # nwell.1
NWELL_2A_SPACE_UM = 1.27  # nwell.2a
DIFFTAP_8_PDIFF_NWELL_ENCLOSURE_UM = 0.18  # difftap.8
DIFFTAP_9_NDIFF_NWELL_SPACE_UM = 0.34  # difftap.9
DIFFTAP_10_NTAP_NWELL_ENCLOSURE_UM = 0.18  # difftap.10
DIFFTAP_11_PTAP_NWELL_SPACE_UM = 0.13  # difftap.11

# Poly
POLY_1A_WIDTH_UM = 0.15  # poly.1a
POLY_1B_LVT_LENGTH_UM = 0.35  # poly.1b
POLY_2_SPACE_UM = 0.21  # poly.2
POLY_4_DIFF_SPACE_UM = 0.075  # poly.4
POLY_5_TAP_SPACE_UM = 0.055  # poly.5
POLY_7_DIFF_EXTENSION_UM = 0.25  # poly.7
POLY_8_ENDCAP_UM = 0.13  # poly.8

# Low-threshold implant
LVTN_1A_WIDTH_UM = 0.38  # lvtn.1a
LVTN_2_SPACE_UM = 0.38  # lvtn.2
LVTN_4B_GATE_ENCLOSURE_UM = 0.18  # lvtn.4b
LVTN_13_AREA_UM2 = 0.265  # lvtn.13

# Nitride poly cut
NPC_1_WIDTH_UM = 0.27  # npc.1
NPC_2_SPACE_UM = 0.27  # npc.2
NPC_4_GATE_SPACE_UM = 0.09  # npc.4

# Source and drain implants
NSD_1_WIDTH_UM = 0.38  # n/psd.1
NSD_2_SPACE_UM = 0.38  # n/psd.2
NSD_5A_DIFF_ENCLOSURE_UM = 0.125  # n/psd.5a
NSD_5B_TAP_ENCLOSURE_UM = 0.125  # n/psd.5b
NSD_10A_AREA_UM2 = 0.265  # n/psd.10a
PSD_10B_AREA_UM2 = 0.255  # n/psd.10b

# Local interconnect contact
LICON_1_SIZE_UM = 0.17  # licon.1
LICON_2_SPACE_UM = 0.17  # licon.2
LICON_5A_DIFF_ENCLOSURE_UM = 0.04  # licon.5a
LICON_5C_DIFF_ENCLOSURE_ONE_SIDE_UM = 0.06  # licon.5c
LICON_7_TAP_ENCLOSURE_ONE_SIDE_UM = 0.12  # licon.7
LICON_8_POLY_ENCLOSURE_UM = 0.05  # licon.8
LICON_8A_POLY_ENCLOSURE_ONE_SIDE_UM = 0.08  # licon.8a
LICON_9_PSDM_SPACE_UM = 0.11  # licon.9, poly contact to psdm
LICON_11_GATE_SPACE_UM = 0.055  # licon.11
LICON_13_NPC_SPACE_UM = 0.09  # licon.13
LICON_14_POLY_CONTACT_DIFF_SPACE_UM = 0.19  # licon.14
LICON_15_NPC_ENCLOSURE_UM = 0.1  # licon.15

# Local interconnect
LI_1_WIDTH_UM = 0.17  # li.1
LI_3_SPACE_UM = 0.17  # li.3
LI_5_LICON_ENCLOSURE_ONE_SIDE_UM = 0.08  # li.5
LI_6_AREA_UM2 = 0.0561  # li.6

# Metal contact
CT_1_SIZE_UM = 0.17  # ct.1
CT_2_SPACE_UM = 0.19  # ct.2
CT_4_LI_ENCLOSURE_UM = 0.0  # ct.4

# Metal 1
M1_1_WIDTH_UM = 0.14  # m1.1
M1_2_SPACE_UM = 0.14  # m1.2
M1_4_MCON_ENCLOSURE_UM = 0.03  # m1.4
M1_5_MCON_ENCLOSURE_ONE_SIDE_UM = 0.06  # m1.5
M1_6_AREA_UM2 = 0.083  # m1.6

# Via 1
VIA_1A_SIZE_UM = 0.15  # via.1a
VIA_2_SPACE_UM = 0.17  # via.2
VIA_4A_M1_ENCLOSURE_UM = 0.055  # via.4a
VIA_5A_M1_ENCLOSURE_ONE_SIDE_UM = 0.085  # via.5a

# Metal 2
M2_1_WIDTH_UM = 0.14  # m2.1
M2_2_SPACE_UM = 0.14  # m2.2
M2_4_VIA_ENCLOSURE_UM = 0.055  # m2.4
M2_5_VIA_ENCLOSURE_ONE_SIDE_UM = 0.085  # m2.5
M2_6_AREA_UM2 = 0.0676  # m2.6

# Via 2
VIA2_1A_SIZE_UM = 0.2  # via2.1a
VIA2_2_SPACE_UM = 0.2  # via2.2
VIA2_4_M2_ENCLOSURE_UM = 0.04  # via2.4
VIA2_5_M2_ENCLOSURE_ONE_SIDE_UM = 0.085  # via2.5

# Metal 3
M3_1_WIDTH_UM = 0.3  # m3.1
M3_2_SPACE_UM = 0.3  # m3.2
M3_4_VIA2_ENCLOSURE_UM = 0.065  # m3.4
M3_6_AREA_UM2 = 0.24  # m3.6

# Via 3
VIA3_1_SIZE_UM = 0.2  # via3.1
VIA3_2_SPACE_UM = 0.2  # via3.2
VIA3_4_M3_ENCLOSURE_UM = 0.06  # via3.4
VIA3_5_M3_ENCLOSURE_ONE_SIDE_UM = 0.09  # via3.5

# Metal 4
M4_1_WIDTH_UM = 0.3  # m4.1
M4_2_SPACE_UM = 0.3  # m4.2
M4_3_VIA3_ENCLOSURE_UM = 0.065  # m4.3
M4_4A_AREA_UM2 = 0.24  # m4.4a

# MiM capacitor, from the kit's KLayout mask-rule deck. Magic checks capm.4
# and capm.5 from the via3 cut grown by via3.4, which comes to the same
# 0.14 um, and capm.11 against unrelated met3 at 1.34 um.
CAPM_1_WIDTH_UM = 1.0  # capm.1
CAPM_2A_SPACE_UM = 0.84  # capm.2a
CAPM_2B_BOTTOM_PLATE_SPACE_UM = 1.2  # capm.2b
CAPM_3_M3_ENCLOSURE_UM = 0.14  # capm.3
CAPM_4_VIA3_ENCLOSURE_UM = 0.14  # capm.4
CAPM_5_VIA3_SPACE_UM = 0.14  # capm.5
CAPM_6_SIDE_MAX_UM = 20.0  # capm.6, as the kit's older KLayout deck states it
CAPM_8_VIA2_SPACE_UM = 0.14  # capm.8
CAPM_11_M3_SPACE_UM = 0.5  # capm.11
CAPM_11_MAGIC_M3_SPACE_UM = 1.34  # capm.11, as Magic checks it
M3_3CD_HUGE_SPACE_UM = 0.4  # m3.3cd, met3 wider than 3 um

# MiM sizes of the kit's Magic device generator (wmin, lmin, wmax, lmax)
MIM_DEVICE_SIDE_MIN_UM = 2.0
MIM_DEVICE_SIDE_MAX_UM = 30.0

# Precision poly resistor, from the kit's KLayout decks and Magic. The decks
# state rpm.3 to rpm.7 for rpm only, and Magic draws urpm, psdm and npc
# around an xhigh_po of its own with the same margins.
POLY_3_RESISTOR_WIDTH_UM = 0.33  # poly.3
POLY_9_RESISTOR_SPACE_UM = 0.48  # poly.9, to poly, diff and tap
URPM_1A_WIDTH_UM = 1.27  # urpm.1a
URPM_2_SPACE_UM = 0.84  # urpm.2
RPM_3_RESISTOR_ENCLOSURE_UM = 0.2  # rpm.3
RPM_4_PSDM_ENCLOSURE_UM = 0.11  # rpm.4
RPM_5_NPC_ENCLOSURE_UM = 0.095  # rpm.5
RPM_6_NSDM_SPACE_UM = 0.2  # rpm.6
RPM_7_POLY_SPACE_UM = 0.2  # rpm.7
LICON_1B_RESISTOR_CONTACT_WIDTH_UM = 0.19  # licon.1b
LICON_1C_RESISTOR_CONTACT_LENGTH_UM = 2.0  # licon.1c
LICON_2B_RESISTOR_CONTACT_SPACE_UM = 0.35  # licon.2b
LICON_2D_RESISTOR_CONTACT_OTHER_SPACE_UM = 0.51  # licon.2d
XPC_EXTEND_UM = 2.16  # Magic's licon.1c + li.5, the head measured from its own resistor edge
XPC_LI_WIDTH_UM = 0.35  # Magic's licon.1b + 2 * li.5

# xhigh_po_0p35 sizes of the kit's Magic device generator (w, lmin). Magic
# extracts the body 0.08 um short at each end and adds the 0.16 um back.
XHIGH_PO_0P35_WIDTH_UM = 0.35
XHIGH_PO_DEVICE_LENGTH_MIN_UM = 0.5
XHIGH_PO_EXTRACTION_END_UM = 0.08
UHRPOLY_WIDTH_UM = 0.35  # Magic's P+ poly.1a on the shortened body

# Pitches of the kit's standard-cell technology LEF; the poly pitch is the
# width of its unithd placement site
POLY_PITCH_UM = 0.46
LI1_PITCH_UM = 0.46
MET1_PITCH_UM = 0.34
MET2_PITCH_UM = 0.46
MET3_PITCH_UM = 0.68
MET4_PITCH_UM = 0.92

# Latch-up
LU_2_TAP_DISTANCE_UM = 15.0  # LU.2, N-diffusion to P-tap
LU_3_TAP_DISTANCE_UM = 15.0  # LU.3, P-diffusion to N-tap

# LVT device range of the ELKAR templates. The floor is poly.1b, which the
# manual states for the LVT PMOS and the templates apply to both polarities.
# The ceiling of 20 um per device is the project's own, and a longer channel
# is drawn as a stack.
LVT_LENGTH_MIN_UM = POLY_1B_LVT_LENGTH_UM
LVT_LENGTH_MAX_UM = 20.0
LVT_FINGER_WIDTH_MIN_UM = DIFFTAP_2_CHANNEL_WIDTH_UM

# MiM range of the ELKAR template: the tighter of the rules and the kit's
# device generator, which also keeps the aspect ratio within capm.6
MIM_SIDE_MIN_UM = max(CAPM_1_WIDTH_UM, MIM_DEVICE_SIDE_MIN_UM)
MIM_SIDE_MAX_UM = min(CAPM_6_SIDE_MAX_UM, MIM_DEVICE_SIDE_MAX_UM)

# Shortest xhigh_po body of the ELKAR template. Magic applies its width rule
# to the body less 0.08 um at each end, which needs more than the device
# generator's lmin.
XHIGH_PO_LENGTH_MIN_UM = max(XHIGH_PO_DEVICE_LENGTH_MIN_UM, UHRPOLY_WIDTH_UM + 2 * XHIGH_PO_EXTRACTION_END_UM)

NM_PER_UM = 1000
GRID_NM = 5


def nm(value_um):
    """A length in um as integer nm, on the 5 nm grid or refused."""
    value_nm = round(value_um * NM_PER_UM)
    if abs(value_nm - value_um * NM_PER_UM) > 1e-6 or value_nm % GRID_NM:
        raise ValueError(f"{value_um} um is not on the {GRID_UM} um grid")
    return value_nm


def nm2(value_um2):
    """An area in um2 as nm2."""
    return value_um2 * NM_PER_UM * NM_PER_UM


def snap_up(value_nm, step_nm=GRID_NM):
    """value_nm rounded up to a multiple of step_nm."""
    return -(-int(value_nm) // step_nm) * step_nm


def snap_down(value_nm, step_nm=GRID_NM):
    """value_nm rounded down to a multiple of step_nm."""
    return (int(value_nm) // step_nm) * step_nm
