.subckt DIFFPAIR_P_W2_L0p26_ABBA_D9 DA DB GA GB S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm3 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm4 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm5 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm6 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm7 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm8 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm9 S GA DA NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm10 DA GA S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm11 S GB DB NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm12 DB GB S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm13 S GB DB NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm14 DB GB S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm15 S GA DA NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm16 DA GA S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm17 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm18 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm19 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm20 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm21 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm22 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm23 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm24 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
xm25 S NW S NW sky130_fd_pr__pfet_01v8 w=2 l=0.26
.ends DIFFPAIR_P_W2_L0p26_ABBA_D9
.subckt diffpair_p_w2_l0p26 DA DB GA GB S NW
x1 DA DB GA GB S NW DIFFPAIR_P_W2_L0p26_ABBA_D9
.ends diffpair_p_w2_l0p26
