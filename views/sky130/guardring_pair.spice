.subckt DIFFPAIR_N_W4_L1_ABBA DA DB GA GB S SUB
xm0 SUB SUB SUB SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm1 DA GA S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm2 S GB DB SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm3 DB GB S SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm4 S GA DA SUB sky130_fd_pr__nfet_01v8 w=4 l=1
xm5 SUB SUB SUB SUB sky130_fd_pr__nfet_01v8 w=4 l=1
.ends DIFFPAIR_N_W4_L1_ABBA
.subckt guardring_pair DA DB GA GB S SUB VDD
x1 DA DB GA GB S SUB DIFFPAIR_N_W4_L1_ABBA
.ends guardring_pair
