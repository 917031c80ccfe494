.subckt DIFFPAIR_N_W1p55_L0p5_ABBA_D4 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm2 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm3 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm4 S GA DA SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm5 DA GA S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm6 S GB DB SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm7 DB GB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm8 S GB DB SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm9 DB GB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm10 S GA DA SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm11 DA GA S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm12 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm13 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm14 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm15 S SUB S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
.ends DIFFPAIR_N_W1p55_L0p5_ABBA_D4
.subckt diffpair_n_w1p55_l0p5 DA DB GA GB S SUB
x1 DA DB GA GB S SUB DIFFPAIR_N_W1p55_L0p5_ABBA_D4
.ends diffpair_n_w1p55_l0p5
