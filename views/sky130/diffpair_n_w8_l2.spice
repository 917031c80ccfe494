.subckt DIFFPAIR_N_W8_L2_ABBA_D3 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm2 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm3 S GA DA SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm4 DA GA S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm5 S GB DB SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm6 DB GB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm7 S GB DB SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm8 DB GB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm9 S GA DA SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm10 DA GA S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm11 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm12 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm13 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
.ends DIFFPAIR_N_W8_L2_ABBA_D3
.subckt diffpair_n_w8_l2 DA DB GA GB S SUB
x1 DA DB GA GB S SUB DIFFPAIR_N_W8_L2_ABBA_D3
.ends diffpair_n_w8_l2
