.subckt MIRROR_N_1to1_W1p55_L0p5_D8 G D1 S SUB
xm0 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm1 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm2 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm3 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm4 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm5 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm6 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm7 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm8 D1 G S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm9 S G G SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm10 G G S SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm11 S G D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm12 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm13 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm14 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm15 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm16 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm17 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm18 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
xm19 D1 SUB D1 SUB sky130_fd_pr__nfet_01v8 w=1.55 l=0.5
.ends MIRROR_N_1to1_W1p55_L0p5_D8
.subckt mirror_n_1to1_w1p55_l0p5 G D1 S SUB
x1 G D1 S SUB MIRROR_N_1to1_W1p55_L0p5_D8
.ends mirror_n_1to1_w1p55_l0p5
