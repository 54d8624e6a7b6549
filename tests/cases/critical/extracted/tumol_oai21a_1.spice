* tumol_oai21a_1, port list of the critical tests
.subckt tumol_oai21a_1 A1 A2 B1 CLK Y VDD VSS
.ends
