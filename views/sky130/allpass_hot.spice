.subckt vcii_core Y X1 X2 Z AGND IREF VDD VSS A G ZN
xmpref IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpnb nb IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmcnb nb ncas nbd VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmnnb nbd nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmpncas ncas IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmnncas ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
xmnpcas pcas nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmppcas pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
xmpa pa IREF VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=1 nf=9
xmpca A pcas pa VDD sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=9
xmfollow A vb Y VSS sky130_fd_pr__nfet_01v8 w=40.5 l=1 nf=9
xmcy Y ncas dy VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmny dy G VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=3.5
xmcsink Y ncas dsink VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
xmnsink dsink nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4
xrdamp Y ydamp VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.5
xmcdamp VDD ydamp VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=10
xmprep vb IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmrep vb vb AGND VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1
xmcrep VSS vb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10
xmcx1 X1 ncas dx1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmnx1 dx1 G VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=3.5
xmpx1 px1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5
xmpcx1 X1 pcas px1 VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5
xmcx2 X2 ncas dx2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmnx2 dx2 G VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=3.5
xmpx2 px2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5
xmpcx2 X2 pcas px2 VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5
xmpzt pzt IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2
xmpczt zt pcas pzt VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2
xmzn f1 ZN zt zt sky130_fd_pr__pfet_01v8 w=40 l=0.15
xmzp f2 X1 zt zt sky130_fd_pr__pfet_01v8 w=40 l=0.15
xmfold1 f1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xmcfold1 o1 ncas f1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmload1 l1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmcload1 o1 pcas l1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmfold2 f2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xmcfold2 o2 ncas f2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmload2 l2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmcload2 o2 pcas l2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmzout Z o2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1
xmpzo pzo IREF VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=6
xmpczo Z pcas pzo VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6
xcmiller o2 Z sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
.ends vcii_core

.subckt vcii Y X1 X2 Z AGND IREF VDD VSS
x1 Y X1 X2 Z AGND IREF VDD VSS A A Z vcii_core
.ends vcii

.subckt vcii_1x_core Y X1 Z AGND IREF VDD VSS A G ZN
xmpref IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpnb nb IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmcnb nb ncas nbd VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmnnb nbd nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmpncas ncas IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmnncas ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
xmnpcas pcas nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmppcas pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
xmpa pa IREF VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=1 nf=9
xmpca A pcas pa VDD sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=9
xmfollow A vb Y VSS sky130_fd_pr__nfet_01v8 w=40.5 l=1 nf=9
xmcy Y ncas dy VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmny dy G VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=3.5
xmcsink Y ncas dsink VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
xmnsink dsink nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4
xrdamp Y ydamp VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.5
xmcdamp VDD ydamp VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=10
xmprep vb IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmrep vb vb AGND VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1
xmcrep VSS vb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=10
xmcx1 X1 ncas dx1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmnx1 dx1 G VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=3.5
xmpx1 px1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=5
xmpcx1 X1 pcas px1 VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=5
xmpzt pzt IREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2
xmpczt zt pcas pzt VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2
xmzn f1 ZN zt zt sky130_fd_pr__pfet_01v8 w=40 l=0.15
xmzp f2 X1 zt zt sky130_fd_pr__pfet_01v8 w=40 l=0.15
xmfold1 f1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xmcfold1 o1 ncas f1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmload1 l1 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmcload1 o1 pcas l1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmfold2 f2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xmcfold2 o2 ncas f2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmload2 l2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmcload2 o2 pcas l2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmzout Z o2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1
xmpzo pzo IREF VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=6
xmpczo Z pcas pzo VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6
xcmiller o2 Z sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
.ends vcii_1x_core

.subckt vcii_1x Y X1 Z AGND IREF VDD VSS
x1 Y X1 Z AGND IREF VDD VSS A A Z vcii_1x_core
.ends vcii_1x

.subckt RESARRAY_R1x4_R2x2_999_CC R1P R1N R2P R2N SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr1_0 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr1_1 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr1_2 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr1_3 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr1_4 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr2_0 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr2_1 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr2_2 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr2_3 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr2_4 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr3_0 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr3_1 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr3_2 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr3_3 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr3_4 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr4_0 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr4_1 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr4_2 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr4_3 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr4_4 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr5_0 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr5_1 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr5_2 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr5_3 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr5_4 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr6_0 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr6_1 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr6_2 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr6_3 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr6_4 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr7_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr7_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr7_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr7_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
xr7_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=14.145
.ends RESARRAY_R1x4_R2x2_999_CC
.subckt rarray_hot R1P R1N R2P R2N SUB
x1 R1P R1N R2P R2N SUB RESARRAY_R1x4_R2x2_999_CC
.ends rarray_hot

.subckt RESARRAY_R3x1_799_CC R3P R3N SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr1_0 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr1_1 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr1_2 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr1_3 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr1_4 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr2_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr2_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr2_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr2_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
xr2_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=11.295
.ends RESARRAY_R3x1_799_CC
.subckt r3_hot R3P R3N SUB
x1 R3P R3N SUB RESARRAY_R3x1_799_CC
.ends r3_hot

.subckt CAPARRAY_Cx50_CCx7_1000FF_CC CT CB CCT CCB SUB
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
xc_CC_5 CCT CCB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_CC_6 CCT CCB sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends CAPARRAY_Cx50_CCx7_1000FF_CC
.subckt carray CT CB CCT CCB SUB
x1 CT CB CCT CCB SUB CAPARRAY_Cx50_CCx7_1000FF_CC
.ends carray

.subckt allpass_hot VDD VSS AGND IREF IIN IOUT R3N VOUT
xmpin IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpsplit nsplit IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmnsplit nsplit nsplit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnref1 iref1 nsplit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnref2 iref2 nsplit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xvcii1 IIN X1 IOUT Z1 AGND iref1 VDD VSS vcii
xvcii2 Y2 IOUT VOUT AGND iref2 VDD VSS vcii_1x
xr12 X1 AGND Z1 Y2 VSS rarray_hot
xr3 IOUT R3N VSS r3_hot
xc X1 AGND Y2 Z1 VSS carray
.ends allpass_hot
