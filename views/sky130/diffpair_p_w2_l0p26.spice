.subckt DIFFPAIR_P_W2_L0p26_ABBA_D6 DA DB GA GB S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm3 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm4 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm5 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm6 S GA DA NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm7 DA GA S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm8 S GB DB NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm9 DB GB S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm10 S GB DB NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm11 DB GB S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm12 S GA DA NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm13 DA GA S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm14 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm15 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm16 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm17 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm18 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm19 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
.ends DIFFPAIR_P_W2_L0p26_ABBA_D6
.subckt diffpair_p_w2_l0p26 DA DB GA GB S NW
x1 DA DB GA GB S NW DIFFPAIR_P_W2_L0p26_ABBA_D6
.ends diffpair_p_w2_l0p26
