.subckt MIRROR_N_1to4_W6_L0p5_D3 G D1 S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm2 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm3 S G D1 SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm4 D1 G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm5 S G D1 SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm6 D1 G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm7 S G G SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm8 G G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm9 S G D1 SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm10 D1 G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm11 S G D1 SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm12 D1 G S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm13 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm14 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
xm15 S SUB S SUB sky130_fd_pr__nfet_01v8 w=6 l=0.5
.ends MIRROR_N_1to4_W6_L0p5_D3
.subckt mirror_n_1to4_w6_l0p5 G D1 S SUB
x1 G D1 S SUB MIRROR_N_1to4_W6_L0p5_D3
.ends mirror_n_1to4_w6_l0p5
