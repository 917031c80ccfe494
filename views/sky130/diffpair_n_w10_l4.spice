.subckt DIFFPAIR_N_W10_L4_ABBA_D3 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm2 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm3 S GA DA SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm4 DA GA S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm5 S GB DB SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm6 DB GB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm7 S GB DB SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm8 DB GB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm9 S GA DA SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm10 DA GA S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm11 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm12 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
xm13 S SUB S SUB sky130_fd_pr__nfet_01v8 w=10 l=4
.ends DIFFPAIR_N_W10_L4_ABBA_D3
.subckt diffpair_n_w10_l4 DA DB GA GB S SUB
x1 DA DB GA GB S SUB DIFFPAIR_N_W10_L4_ABBA_D3
.ends diffpair_n_w10_l4
