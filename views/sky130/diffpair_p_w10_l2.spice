.subckt DIFFPAIR_P_W10_L2_ABBA_D5 DA DB GA GB S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm3 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm4 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm5 S GA DA NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm6 DA GA S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm7 S GB DB NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm8 DB GB S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm9 S GB DB NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm10 DB GB S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm11 S GA DA NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm12 DA GA S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm13 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm14 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm15 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm16 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
xm17 S NW S NW sky130_fd_pr__pfet_01v8 w=10 l=2
.ends DIFFPAIR_P_W10_L2_ABBA_D5
.subckt diffpair_p_w10_l2 DA DB GA GB S NW
x1 DA DB GA GB S NW DIFFPAIR_P_W10_L2_ABBA_D5
.ends diffpair_p_w10_l2
