.subckt DIFFPAIR_N_W2_L0p3_ABBABAAB_D1 DA DB GA GB S SUB
xm0 S SUB S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm1 S GA DA SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm2 DA GA S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm3 S GB DB SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm4 DB GB S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm5 S GB DB SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm6 DB GB S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm7 S GA DA SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm8 DA GA S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm9 S GB DB SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm10 DB GB S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm11 S GA DA SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm12 DA GA S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm13 S GA DA SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm14 DA GA S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm15 S GB DB SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm16 DB GB S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm17 S SUB S SUB sky130_fd_pr__nfet_01v8 w=2 l=0.3
.ends DIFFPAIR_N_W2_L0p3_ABBABAAB_D1
.subckt diffpair_n_w2_l0p3_f8 DA DB GA GB S SUB
x1 DA DB GA GB S SUB DIFFPAIR_N_W2_L0p3_ABBABAAB_D1
.ends diffpair_n_w2_l0p3_f8
