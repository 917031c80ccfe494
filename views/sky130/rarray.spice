.subckt RESARRAY_R1x4_R2x2_1250_CC R1P R1N R2P R2N SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr1_0 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr1_1 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr1_2 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr1_3 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr1_4 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr2_0 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr2_1 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr2_2 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr2_3 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr2_4 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr3_0 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr3_1 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr3_2 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr3_3 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr3_4 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr4_0 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr4_1 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr4_2 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr4_3 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr4_4 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr5_0 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr5_1 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr5_2 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr5_3 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr5_4 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr6_0 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr6_1 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr6_2 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr6_3 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr6_4 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr7_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr7_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr7_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr7_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
xr7_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=17.725
.ends RESARRAY_R1x4_R2x2_1250_CC
.subckt rarray R1P R1N R2P R2N SUB
x1 R1P R1N R2P R2N SUB RESARRAY_R1x4_R2x2_1250_CC
.ends rarray
