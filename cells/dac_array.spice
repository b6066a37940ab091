* DAC unit array: three source segments of each of eight units and the reference, with a dummy ring
.subckt dac_array TOP1 TOP2 TOP3 TOP4 TOP5 TOP6 TOP7 TOP8 TOPREF VBN VSS
* element 1
XE1S1 N1A VBN VSS VSS dac_seg
XE1S2 N1B VBN N1A VSS dac_seg
XE1S3 TOP1 VBN N1B VSS dac_seg
* element 2
XE2S1 N2A VBN VSS VSS dac_seg
XE2S2 N2B VBN N2A VSS dac_seg
XE2S3 TOP2 VBN N2B VSS dac_seg
* element 3
XE3S1 N3A VBN VSS VSS dac_seg
XE3S2 N3B VBN N3A VSS dac_seg
XE3S3 TOP3 VBN N3B VSS dac_seg
* element 4
XE4S1 N4A VBN VSS VSS dac_seg
XE4S2 N4B VBN N4A VSS dac_seg
XE4S3 TOP4 VBN N4B VSS dac_seg
* element 5
XE5S1 N5A VBN VSS VSS dac_seg
XE5S2 N5B VBN N5A VSS dac_seg
XE5S3 TOP5 VBN N5B VSS dac_seg
* element 6
XE6S1 N6A VBN VSS VSS dac_seg
XE6S2 N6B VBN N6A VSS dac_seg
XE6S3 TOP6 VBN N6B VSS dac_seg
* element 7
XE7S1 N7A VBN VSS VSS dac_seg
XE7S2 N7B VBN N7A VSS dac_seg
XE7S3 TOP7 VBN N7B VSS dac_seg
* element 8
XE8S1 N8A VBN VSS VSS dac_seg
XE8S2 N8B VBN N8A VSS dac_seg
XE8S3 TOP8 VBN N8B VSS dac_seg
* element R
XERS1 NRA VBN VSS VSS dac_seg
XERS2 NRB VBN NRA VSS dac_seg
XERS3 TOPREF VBN NRB VSS dac_seg
* dummy ring, every terminal on VSS
XDUMMY1 VSS VSS VSS VSS dac_seg
XDUMMY2 VSS VSS VSS VSS dac_seg
XDUMMY3 VSS VSS VSS VSS dac_seg
XDUMMY4 VSS VSS VSS VSS dac_seg
XDUMMY5 VSS VSS VSS VSS dac_seg
XDUMMY6 VSS VSS VSS VSS dac_seg
XDUMMY7 VSS VSS VSS VSS dac_seg
XDUMMY8 VSS VSS VSS VSS dac_seg
XDUMMY9 VSS VSS VSS VSS dac_seg
XDUMMY10 VSS VSS VSS VSS dac_seg
XDUMMY11 VSS VSS VSS VSS dac_seg
XDUMMY12 VSS VSS VSS VSS dac_seg
XDUMMY13 VSS VSS VSS VSS dac_seg
XDUMMY14 VSS VSS VSS VSS dac_seg
XDUMMY15 VSS VSS VSS VSS dac_seg
XDUMMY16 VSS VSS VSS VSS dac_seg
XDUMMY17 VSS VSS VSS VSS dac_seg
XDUMMY18 VSS VSS VSS VSS dac_seg
XDUMMY19 VSS VSS VSS VSS dac_seg
XDUMMY20 VSS VSS VSS VSS dac_seg
XDUMMY21 VSS VSS VSS VSS dac_seg
XDUMMY22 VSS VSS VSS VSS dac_seg
XDUMMY23 VSS VSS VSS VSS dac_seg
XDUMMY24 VSS VSS VSS VSS dac_seg
XDUMMY25 VSS VSS VSS VSS dac_seg
XDUMMY26 VSS VSS VSS VSS dac_seg
XDUMMY27 VSS VSS VSS VSS dac_seg
XDUMMY28 VSS VSS VSS VSS dac_seg
.ends
