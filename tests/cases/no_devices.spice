* AOI21 Type A with every device line left out
* ==========================================================================
* no_devices.spice        AOI21 without devices
* ==========================================================================
.subckt tumol_aoi21a_1 A1 A2 B1 CLK Y VDD VSS
.ends
