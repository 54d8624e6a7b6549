* sg13g2_and2_1, port list of the critical tests
.subckt sg13g2_and2_1 X A B VDD VSS
.ends
