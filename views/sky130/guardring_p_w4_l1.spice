.subckt DIFFPAIR_P_W4_L1_ABBA_D6 DA DB GA GB S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm3 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm4 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm5 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm6 S GA DA NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm7 DA GA S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm8 S GB DB NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm9 DB GB S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm10 S GB DB NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm11 DB GB S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm12 S GA DA NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm13 DA GA S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm14 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm15 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm16 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm17 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm18 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm19 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=1
.ends DIFFPAIR_P_W4_L1_ABBA_D6
.subckt guardring_p_w4_l1 DA DB GA GB S NW
x1 DA DB GA GB S NW DIFFPAIR_P_W4_L1_ABBA_D6
.ends guardring_p_w4_l1
