.subckt MIRROR_P_1to2_W4_L2_D9 G D1 S NW
xm0 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm1 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm2 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm3 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm4 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm5 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm6 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm7 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm8 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm9 S G D1 NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm10 D1 G S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm11 S G G NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm12 G G S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm13 S G D1 NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm14 D1 G S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm15 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm16 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm17 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm18 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm19 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm20 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm21 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm22 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
xm23 S NW S NW sky130_fd_pr__pfet_01v8 w=4 l=2
.ends MIRROR_P_1to2_W4_L2_D9
.subckt mirror_p_1to2_w4_l2 G D1 S NW
x1 G D1 S NW MIRROR_P_1to2_W4_L2_D9
.ends mirror_p_1to2_w4_l2
