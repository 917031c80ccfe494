.subckt DIFFPAIR_N_W8_L2_ABBA_D2 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm2 S GA DA SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm3 DA GA S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm4 S GB DB SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm5 DB GB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm6 S GB DB SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm7 DB GB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm8 S GA DA SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm9 DA GA S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm10 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
xm11 S SUB S SUB sky130_fd_pr__nfet_01v8 w=8 l=2
.ends DIFFPAIR_N_W8_L2_ABBA_D2
.subckt diffpair_n_w8_l2 DA DB GA GB S SUB
x1 DA DB GA GB S SUB DIFFPAIR_N_W8_L2_ABBA_D2
.ends diffpair_n_w8_l2
