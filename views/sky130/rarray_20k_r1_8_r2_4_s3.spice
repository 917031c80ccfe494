.subckt RESARRAY_R1x8_R2x4_20000_CC R1P R1N R2P R2N SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr1_0 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr1_1 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr1_2 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr2_0 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr2_1 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr2_2 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr3_0 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr3_1 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr3_2 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr4_0 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr4_1 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr4_2 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr5_0 R2_2 R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr5_1 R2_2 R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr5_2 R2_2 R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr6_0 R1_4 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr6_1 R1_4 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr6_2 R1_4 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr7_0 R1_4 R1_5 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr7_1 R1_4 R1_5 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr7_2 R1_4 R1_5 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr8_0 R2_2 R2_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr8_1 R2_2 R2_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr8_2 R2_2 R2_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr9_0 R1_6 R1_5 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr9_1 R1_6 R1_5 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr9_2 R1_6 R1_5 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr10_0 R1_6 R1_7 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr10_1 R1_6 R1_7 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr10_2 R1_6 R1_7 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr11_0 R2N R2_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr11_1 R2N R2_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr11_2 R2N R2_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr12_0 R1N R1_7 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr12_1 R1N R1_7 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr12_2 R1N R1_7 SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr13_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr13_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
xr13_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=170.970
.ends RESARRAY_R1x8_R2x4_20000_CC
.subckt rarray_20k_r1_8_r2_4_s3 R1P R1N R2P R2N SUB
x1 R1P R1N R2P R2N SUB RESARRAY_R1x8_R2x4_20000_CC
.ends rarray_20k_r1_8_r2_4_s3
