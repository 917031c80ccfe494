.subckt RESARRAY_Ax4_Bx2_500_CC AP AN BP BN SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr1_0 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr1_1 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr1_2 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr1_3 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr1_4 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr2_0 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr2_1 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr2_2 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr2_3 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr2_4 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr3_0 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr3_1 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr3_2 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr3_3 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr3_4 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr4_0 A_2 A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr4_1 A_2 A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr4_2 A_2 A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr4_3 A_2 A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr4_4 A_2 A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr5_0 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr5_1 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr5_2 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr5_3 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr5_4 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr6_0 AN A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr6_1 AN A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr6_2 AN A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr6_3 AN A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr6_4 AN A_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr7_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr7_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr7_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr7_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
xr7_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=7.035
.ends RESARRAY_Ax4_Bx2_500_CC
.subckt rarray_500_a4_b2 AP AN BP BN SUB
x1 AP AN BP BN SUB RESARRAY_Ax4_Bx2_500_CC
.ends rarray_500_a4_b2
