* cells of the known-answer CDL, pin order as in the kit's library
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_or2_1 X A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
