* Known-answer case of cdl_netlist.py, in the form that write_cdl writes

*.BUSDELIMITER [

.SUBCKT islet_trim busy clk code[0] code[1] code[2] code[3]
+ hit inject rst_n start VDD VSS
Xclock_gate gclk clk _000_ VDD VSS sg13g2_lgcp_1
X_101_ _000_ busy start VDD VSS sg13g2_or2_1
Xflag\[0\]$_DFF_PN0_ hits\[0\] gclk hit rst_n VDD
+ VSS sg13g2_dfrbpq_1
Xout0 code[0] hits\[0\] VDD VSS sg13g2_buf_1
Xout1 code[1] hits\[0\] VDD VSS sg13g2_buf_1
Xout2 code[2] hits\[0\] VDD VSS sg13g2_buf_1
Xout3 code[3] hits\[0\] VDD VSS sg13g2_buf_1
Xout4 inject hits\[0\] VDD VSS sg13g2_buf_1
Xout5 busy hits\[0\] VDD VSS sg13g2_buf_1
.ENDS islet_trim
