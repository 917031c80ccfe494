.subckt RESARRAY_Ax3_Bx2_10000_CC AP AN BP BN SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr1_0 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr1_1 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr1_2 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr1_3 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr1_4 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr2_0 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr2_1 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr2_2 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr2_3 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr2_4 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr3_0 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr3_1 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr3_2 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr3_3 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr3_4 A_2 A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr4_0 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr4_1 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr4_2 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr4_3 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr4_4 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr5_0 A_2 AN SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr5_1 A_2 AN SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr5_2 A_2 AN SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr5_3 A_2 AN SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr5_4 A_2 AN SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr6_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr6_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr6_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr6_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
xr6_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=142.460
.ends RESARRAY_Ax3_Bx2_10000_CC
.subckt rarray_10k_a3_b2 AP AN BP BN SUB
x1 AP AN BP BN SUB RESARRAY_Ax3_Bx2_10000_CC
.ends rarray_10k_a3_b2
