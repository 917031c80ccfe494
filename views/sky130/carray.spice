.subckt CAPARRAY_Cx50_CCx5_1000FF_CC CT CB CCT CCB SUB
xc_C_0 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_1 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_2 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_3 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_4 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_5 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_6 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_7 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_8 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_9 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_10 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_11 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_12 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_13 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_14 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_15 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_16 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_17 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_18 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_19 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_20 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_21 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_22 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_23 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_24 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_25 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_26 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_27 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_28 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_29 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_30 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_31 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_32 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_33 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_34 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_35 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_36 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_37 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_38 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_39 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_40 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_41 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_42 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_43 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_44 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_45 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_46 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_47 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_48 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_C_49 CT CB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_CC_0 CCT CCB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_CC_1 CCT CCB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_CC_2 CCT CCB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_CC_3 CCT CCB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_CC_4 CCT CCB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends CAPARRAY_Cx50_CCx5_1000FF_CC
.subckt carray CT CB CCT CCB SUB
x1 CT CB CCT CCB SUB CAPARRAY_Cx50_CCx5_1000FF_CC
.ends carray
