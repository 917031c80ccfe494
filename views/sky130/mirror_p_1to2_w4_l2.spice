.subckt MIRROR_P_1to2_W4_L2_D6 G D1 S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm3 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm4 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm5 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm6 S G D1 NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm7 D1 G S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm8 S G G NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm9 G G S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm10 S G D1 NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm11 D1 G S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm12 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm13 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm14 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm15 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm16 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm17 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
.ends MIRROR_P_1to2_W4_L2_D6
.subckt mirror_p_1to2_w4_l2 G D1 S NW
x1 G D1 S NW MIRROR_P_1to2_W4_L2_D6
.ends mirror_p_1to2_w4_l2
