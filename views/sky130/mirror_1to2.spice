.subckt MIRROR_N_1to2_W12_L6_D2 G D1 S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm1 S SUB S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm2 S G D1 SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm3 D1 G S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm4 S G G SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm5 G G S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm6 S G D1 SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm7 D1 G S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm8 S SUB S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm9 S SUB S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
.ends MIRROR_N_1to2_W12_L6_D2
.subckt mirror_1to2 G D1 S SUB
x1 G D1 S SUB MIRROR_N_1to2_W12_L6_D2
.ends mirror_1to2
