.subckt MIRROR_N_1to2_W12_L6 G D1 S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm1 S G D1 SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm2 D1 G S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm3 S G G SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm4 G G S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm5 S G D1 SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm6 D1 G S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
xm7 S SUB S SUB sky130_fd_pr__nfet_01v8 w=12 l=6
.ends MIRROR_N_1to2_W12_L6
.subckt mirror_1to2 G D1 S SUB
x1 G D1 S SUB MIRROR_N_1to2_W12_L6
.ends mirror_1to2
