.subckt RESARRAY_Ax2_Bx2_Cx4_5000_CC AP AN BP BN CP CN SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr1_0 CP C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr1_1 CP C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr1_2 CP C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr1_3 CP C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr1_4 CP C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr2_0 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr2_1 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr2_2 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr2_3 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr2_4 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr3_0 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr3_1 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr3_2 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr3_3 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr3_4 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr4_0 C_2 C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr4_1 C_2 C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr4_2 C_2 C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr4_3 C_2 C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr4_4 C_2 C_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr5_0 C_2 C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr5_1 C_2 C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr5_2 C_2 C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr5_3 C_2 C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr5_4 C_2 C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr6_0 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr6_1 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr6_2 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr6_3 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr6_4 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr7_0 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr7_1 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr7_2 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr7_3 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr7_4 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr8_0 CN C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr8_1 CN C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr8_2 CN C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr8_3 CN C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr8_4 CN C_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr9_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr9_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr9_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr9_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
xr9_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=71.185
.ends RESARRAY_Ax2_Bx2_Cx4_5000_CC
.subckt rarray_5k_a2_b2_c4 AP AN BP BN CP CN SUB
x1 AP AN BP BN CP CN SUB RESARRAY_Ax2_Bx2_Cx4_5000_CC
.ends rarray_5k_a2_b2_c4
