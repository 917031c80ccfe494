.subckt MIRROR_P_1to3_W2_L0p5_D10 G D1 S NW
xm0 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm1 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm2 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm3 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm4 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm5 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm6 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm7 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm8 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm9 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm10 D1 G S NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm11 S G D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm12 D1 G S NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm13 S G G NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm14 G G S NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm15 S G D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm16 D1 G S NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm17 S G D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm18 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm19 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm20 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm21 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm22 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm23 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm24 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm25 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm26 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm27 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends MIRROR_P_1to3_W2_L0p5_D10
.subckt mirror_p_1to3_w2_l0p5 G D1 S NW
x1 G D1 S NW MIRROR_P_1to3_W2_L0p5_D10
.ends mirror_p_1to3_w2_l0p5
