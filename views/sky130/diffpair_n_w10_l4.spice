.subckt DIFFPAIR_N_W10_L4_ABBA_D2 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm2 S GA DA SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm3 DA GA S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm4 S GB DB SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm5 DB GB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm6 S GB DB SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm7 DB GB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm8 S GA DA SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm9 DA GA S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm10 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm11 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
.ends DIFFPAIR_N_W10_L4_ABBA_D2
.subckt diffpair_n_w10_l4 DA DB GA GB S SUB
x1 DA DB GA GB S SUB DIFFPAIR_N_W10_L4_ABBA_D2
.ends diffpair_n_w10_l4
