.subckt DIFFPAIR_P_W6_L4_ABBA_D6 DA DB GA GB S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm3 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm4 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm5 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm6 S GA DA NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm7 DA GA S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm8 S GB DB NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm9 DB GB S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm10 S GB DB NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm11 DB GB S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm12 S GA DA NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm13 DA GA S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm14 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm15 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm16 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm17 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm18 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm19 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
.ends DIFFPAIR_P_W6_L4_ABBA_D6
.subckt diffpair_p_w6_l4 DA DB GA GB S NW
x1 DA DB GA GB S NW DIFFPAIR_P_W6_L4_ABBA_D6
.ends diffpair_p_w6_l4
