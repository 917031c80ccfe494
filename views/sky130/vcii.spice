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
