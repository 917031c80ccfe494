.subckt RESARRAY_Ax2_Bx2_2000_CC AP AN BP BN SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr1_0 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr1_1 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr1_2 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr1_3 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr1_4 AP A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr2_0 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr2_1 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr2_2 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr2_3 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr2_4 BP B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr3_0 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr3_1 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr3_2 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr3_3 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr3_4 BN B_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr4_0 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr4_1 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr4_2 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr4_3 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr4_4 AN A_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr5_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr5_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr5_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr5_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
xr5_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=28.420
.ends RESARRAY_Ax2_Bx2_2000_CC
.subckt rarray_2k_a2_b2 AP AN BP BN SUB
x1 AP AN BP BN SUB RESARRAY_Ax2_Bx2_2000_CC
.ends rarray_2k_a2_b2
