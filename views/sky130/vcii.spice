.subckt vcii_core Y X1 X2 Z AGND IREF VDD VSS A G ZN
xmpref IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpnb nb IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmcnb nb ncas nbd VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmnnb nbd nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmpncas ncas IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmnncas ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
xmnpcas pcas nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmppcas pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
xmpy_0 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_1 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_2 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_3 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_4 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_5 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_6 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_7 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_8 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_9 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_10 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_11 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpy_12 py IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpcy_0 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_1 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_2 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_3 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_4 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_5 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_6 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_7 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_8 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_9 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_10 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_11 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcy_12 Y pcas py VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmfollow_0 A vb Y VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
xmfollow_1 A vb Y VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
xmfollow_2 A vb Y VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
xmfollow_3 A vb Y VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
xmfollow_4 A vb Y VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
xmfollow_5 A vb Y VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
xmfollow_6 A vb Y VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
xmfollow_7 A vb Y VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5
xmcf_0 A ncas df VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmcf_1 A ncas df VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmcf_2 A ncas df VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmcf_3 A ncas df VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmcf_4 A ncas df VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmcf_5 A ncas df VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmcf_6 A ncas df VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmcf_7 A ncas df VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
xmnf_0 df nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnf_1 df nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnf_2 df nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnf_3 df nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnf_4 df nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnf_5 df nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnf_6 df nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnf_7 df nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmcy Y ncas dy VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmny dy G VSS VSS sky130_fd_pr__nfet_01v8 w=39 l=2.7
xmcg VSS G VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4
xmnst st nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmsy s1 Y st VSS sky130_fd_pr__nfet_01v8 w=8 l=2
xmsa s2 AGND st VSS sky130_fd_pr__nfet_01v8 w=8 l=2
xmps2 s2 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1
xmps1 s1 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1
xmcs VSS s1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10
xmls VDD s1 vb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmnls vb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmcx1 X1 ncas dx1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmnx1 dx1 G VSS VSS sky130_fd_pr__nfet_01v8 w=39 l=2.7
xmpx1_0 px1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpx1_1 px1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpx1_2 px1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpx1_3 px1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpx1_4 px1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpcx1_0 X1 pcas px1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcx1_1 X1 pcas px1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcx1_2 X1 pcas px1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcx1_3 X1 pcas px1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcx1_4 X1 pcas px1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmcx2 X2 ncas dx2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmnx2 dx2 G VSS VSS sky130_fd_pr__nfet_01v8 w=39 l=2.7
xmpx2_0 px2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpx2_1 px2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpx2_2 px2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpx2_3 px2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpx2_4 px2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpcx2_0 X2 pcas px2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcx2_1 X2 pcas px2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcx2_2 X2 pcas px2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcx2_3 X2 pcas px2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcx2_4 X2 pcas px2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmnzt_0 zt nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnzt_1 zt nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmzn pf1 ZN zt VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmzp pf2 X1 zt VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
xmpf1_0 pf1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpf1_1 pf1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpcf1_0 o1 pcas pf1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcf1_1 o1 pcas pf1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmcz1 o1 ncas m1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmnz1 m1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
xmpf2_0 pf2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpf2_1 pf2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpcf2_0 o2 pcas pf2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpcf2_1 o2 pcas pf2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmcz2 o2 ncas m2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xmnz2 m2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
xmzout Z o2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5
xmpzo_0 pzo IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpzo_1 pzo IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpzo_2 pzo IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpzo_3 pzo IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpzo_4 pzo IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpzo_5 pzo IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpczo_0 Z pcas pzo VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpczo_1 Z pcas pzo VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpczo_2 Z pcas pzo VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpczo_3 Z pcas pzo VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpczo_4 Z pcas pzo VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xmpczo_5 Z pcas pzo VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5
xcmiller m2 Z sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends vcii_core

.subckt vcii Y X1 X2 Z AGND IREF VDD VSS
x1 Y X1 X2 Z AGND IREF VDD VSS A A Z vcii_core
.ends vcii
