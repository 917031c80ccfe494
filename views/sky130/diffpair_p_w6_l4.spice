.subckt DIFFPAIR_P_W6_L4_ABBA_D3 DA DB GA GB S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm3 S GA DA NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm4 DA GA S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm5 S GB DB NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm6 DB GB S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm7 S GB DB NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm8 DB GB S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm9 S GA DA NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm10 DA GA S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm11 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm12 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
xm13 S NW S NW sky130_fd_pr__pfet_01v8 w=6 l=4
.ends DIFFPAIR_P_W6_L4_ABBA_D3
.subckt diffpair_p_w6_l4 DA DB GA GB S NW
x1 DA DB GA GB S NW DIFFPAIR_P_W6_L4_ABBA_D3
.ends diffpair_p_w6_l4
