.subckt MIRROR_N_1to2to3_W2_L1_D12 G D1 D2 S SUB
xm0 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm1 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm2 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm3 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm4 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm5 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm6 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm7 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm8 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm9 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm10 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm11 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm12 D2 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm13 S G D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm14 D1 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm15 S G D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm16 D2 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm17 S G G SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm18 G G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm19 S G D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm20 D2 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm21 S G D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm22 D1 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm23 S G D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm24 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm25 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm26 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm27 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm28 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm29 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm30 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm31 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm32 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm33 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm34 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm35 D2 SUB D2 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
.ends MIRROR_N_1to2to3_W2_L1_D12
.subckt mirror_n_1to2to3_w2_l1 G D1 D2 S SUB
x1 G D1 D2 S SUB MIRROR_N_1to2to3_W2_L1_D12
.ends mirror_n_1to2to3_w2_l1
