* sg13g2_or2_1, port list of the critical tests
.subckt sg13g2_or2_1 X A B VDD VSS
.ends
