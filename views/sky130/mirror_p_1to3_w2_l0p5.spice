.subckt MIRROR_P_1to3_W2_L0p5_D15 G D1 S NW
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
xm10 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm11 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm12 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm13 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm14 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm15 D1 G S NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm16 S G D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm17 D1 G S NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm18 S G G NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm19 G G S NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm20 S G D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm21 D1 G S NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm22 S G D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm23 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm24 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm25 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm26 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm27 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm28 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm29 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm30 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm31 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm32 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm33 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm34 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm35 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm36 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
xm37 D1 NW D1 NW sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends MIRROR_P_1to3_W2_L0p5_D15
.subckt mirror_p_1to3_w2_l0p5 G D1 S NW
x1 G D1 S NW MIRROR_P_1to3_W2_L0p5_D15
.ends mirror_p_1to3_w2_l0p5
