.subckt DIFFPAIR_N_W1p4_L0p26_ABBA_D5 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm2 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm3 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm4 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm5 S GA DA SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm6 DA GA S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm7 S GB DB SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm8 DB GB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm9 S GB DB SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm10 DB GB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm11 S GA DA SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm12 DA GA S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm13 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm14 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm15 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm16 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
xm17 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.4 l=0.26
.ends DIFFPAIR_N_W1p4_L0p26_ABBA_D5
.subckt diffpair_n_w1p4_l0p26 DA DB GA GB S SUB
x1 DA DB GA GB S SUB DIFFPAIR_N_W1p4_L0p26_ABBA_D5
.ends diffpair_n_w1p4_l0p26
