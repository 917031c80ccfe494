.subckt DIFFPAIR_P_W1p55_L0p5_ABBA_D8 DA DB GA GB S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm3 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm4 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm5 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm6 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm7 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm8 S GA DA NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm9 DA GA S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm10 S GB DB NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm11 DB GB S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm12 S GB DB NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm13 DB GB S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm14 S GA DA NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm15 DA GA S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm16 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm17 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm18 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm19 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm20 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm21 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm22 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
xm23 S NW S NW sky130_fd_pr__pfet_01v8 w=1.55 l=0.5
.ends DIFFPAIR_P_W1p55_L0p5_ABBA_D8
.subckt diffpair_p_w1p55_l0p5 DA DB GA GB S NW
x1 DA DB GA GB S NW DIFFPAIR_P_W1p55_L0p5_ABBA_D8
.ends diffpair_p_w1p55_l0p5
