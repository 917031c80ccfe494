.subckt DIFFPAIR_N_W4_L1_ABBA_D2 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm2 S GA DA SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm3 DA GA S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm4 S GB DB SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm5 DB GB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm6 S GB DB SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm7 DB GB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm8 S GA DA SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm9 DA GA S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm10 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm11 S SUB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
.ends DIFFPAIR_N_W4_L1_ABBA_D2
