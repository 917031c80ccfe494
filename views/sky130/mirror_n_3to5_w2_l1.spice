.subckt MIRROR_N_3to5_W2_L1_D11 G D1 S SUB
xm0 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm1 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm2 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm3 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm4 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm5 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm6 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm7 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm8 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm9 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm10 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm11 D1 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm12 S G D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm13 D1 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm14 S G G SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm15 G G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm16 S G D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm17 D1 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm18 S G G SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm19 G G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm20 S G D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm21 D1 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm22 S G G SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm23 G G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm24 S G D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm25 D1 G S SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm26 S G D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm27 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm28 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm29 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm30 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm31 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm32 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm33 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm34 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm35 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm36 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
xm37 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=2 l=1
.ends MIRROR_N_3to5_W2_L1_D11
.subckt mirror_n_3to5_w2_l1 G D1 S SUB
x1 G D1 S SUB MIRROR_N_3to5_W2_L1_D11
.ends mirror_n_3to5_w2_l1
