.subckt DIFFPAIR_N_W4_L1_ABBA_D3 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm2 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm3 S GA DA SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm4 DA GA S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm5 S GB DB SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm6 DB GB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm7 S GB DB SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm8 DB GB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm9 S GA DA SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm10 DA GA S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm11 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm12 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm13 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
.ends DIFFPAIR_N_W4_L1_ABBA_D3
.subckt guardring_n_w4_l1 DA DB GA GB S SUB
x1 DA DB GA GB S SUB DIFFPAIR_N_W4_L1_ABBA_D3
.ends guardring_n_w4_l1
