.subckt MIRROR_N_1to4_W6_L0p5_D13 G D1 S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm2 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm3 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm4 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm5 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm6 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm7 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm8 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm9 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm10 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm11 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm12 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm13 S G D1 SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm14 D1 G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm15 S G D1 SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm16 D1 G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm17 S G G SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm18 G G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm19 S G D1 SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm20 D1 G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm21 S G D1 SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm22 D1 G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm23 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm24 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm25 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm26 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm27 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm28 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm29 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm30 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm31 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm32 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm33 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm34 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm35 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
.ends MIRROR_N_1to4_W6_L0p5_D13
.subckt mirror_n_1to4_w6_l0p5 G D1 S SUB
x1 G D1 S SUB MIRROR_N_1to4_W6_L0p5_D13
.ends mirror_n_1to4_w6_l0p5
