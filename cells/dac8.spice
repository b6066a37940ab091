* 8-element thermometer current-steering DAC
.subckt dac8 VDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN
* unit array; the reference's chain closes on IREF through its own cascode and switch
XARRAY TOP1 TOP2 TOP3 TOP4 TOP5 TOP6 TOP7 TOP8 TOPREF IREF VSS dac_array
XCSREF IREF IREF VDD VSS VCAS TOPREF VSS dac_cascsw
* cascode and switch row
XCS1 OUTP OUTN SWP1 SWN1 VCAS TOP1 VSS dac_cascsw
XCS2 OUTP OUTN SWP2 SWN2 VCAS TOP2 VSS dac_cascsw
XCS3 OUTP OUTN SWP3 SWN3 VCAS TOP3 VSS dac_cascsw
XCS4 OUTP OUTN SWP4 SWN4 VCAS TOP4 VSS dac_cascsw
XCS5 OUTP OUTN SWP5 SWN5 VCAS TOP5 VSS dac_cascsw
XCS6 OUTP OUTN SWP6 SWN6 VCAS TOP6 VSS dac_cascsw
XCS7 OUTP OUTN SWP7 SWN7 VCAS TOP7 VSS dac_cascsw
XCS8 OUTP OUTN SWP8 SWN8 VCAS TOP8 VSS dac_cascsw
* switch drivers
XDRV1 D0 SWP1 SWN1 VDD VSS dac_drv
XDRV2 D1 SWP2 SWN2 VDD VSS dac_drv
XDRV3 D2 SWP3 SWN3 VDD VSS dac_drv
XDRV4 D3 SWP4 SWN4 VDD VSS dac_drv
XDRV5 D4 SWP5 SWN5 VDD VSS dac_drv
XDRV6 D5 SWP6 SWN6 VDD VSS dac_drv
XDRV7 D6 SWP7 SWN7 VDD VSS dac_drv
XDRV8 D7 SWP8 SWN8 VDD VSS dac_drv
* cascode gate bias, the diode at the far end of the rail
XBIAS VDD IREF VCAS VSS dac_bias
XVCAS VCAS VSS dac_vcas
.ends
