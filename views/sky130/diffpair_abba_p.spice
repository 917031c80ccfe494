.subckt DIFFPAIR_P_W4_L1_ABBA DA DB GA GB S NW
xm0 NW NW NW NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm1 DA GA S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm2 S GB DB NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm3 DB GB S NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm4 S GA DA NW sky130_fd_pr__pfet_01v8 w=4 l=1
xm5 NW NW NW NW sky130_fd_pr__pfet_01v8 w=4 l=1
.ends DIFFPAIR_P_W4_L1_ABBA
.subckt diffpair_abba_p DA DB GA GB S NW
x1 DA DB GA GB S NW DIFFPAIR_P_W4_L1_ABBA
.ends diffpair_abba_p
