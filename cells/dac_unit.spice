* DAC unit cell: source segments in series under the cascode and switch pair
.subckt dac_unit OUTP OUTN SWP SWN VCAS VBN VSS
XSEG1 N1 VBN VSS VSS dac_seg
XSEG2 N2 VBN N1 VSS dac_seg
XSEG3 SRC VBN N2 VSS dac_seg
XCASCSW OUTP OUTN SWP SWN VCAS SRC VSS dac_cascsw
.ends
