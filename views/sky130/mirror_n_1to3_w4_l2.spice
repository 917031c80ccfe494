.subckt MIRROR_N_1to3_W4_L2_D7 G D1 S SUB
xm0 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm1 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm2 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm3 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm4 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm5 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm6 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm7 D1 G S SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm8 S G D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm9 D1 G S SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm10 S G G SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm11 G G S SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm12 S G D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm13 D1 G S SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm14 S G D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm15 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm16 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm17 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm18 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm19 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm20 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm21 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
.ends MIRROR_N_1to3_W4_L2_D7
.subckt mirror_n_1to3_w4_l2 G D1 S SUB
x1 G D1 S SUB MIRROR_N_1to3_W4_L2_D7
.ends mirror_n_1to3_w4_l2
