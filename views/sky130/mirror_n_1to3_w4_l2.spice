.subckt MIRROR_N_1to3_W4_L2_D3 G D1 S SUB
xm0 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm1 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm2 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm3 D1 G S SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm4 S G D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm5 D1 G S SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm6 S G G SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm7 G G S SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm8 S G D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm9 D1 G S SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm10 S G D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm11 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm12 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
xm13 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=4 l=2
.ends MIRROR_N_1to3_W4_L2_D3
.subckt mirror_n_1to3_w4_l2 G D1 S SUB
x1 G D1 S SUB MIRROR_N_1to3_W4_L2_D3
.ends mirror_n_1to3_w4_l2
