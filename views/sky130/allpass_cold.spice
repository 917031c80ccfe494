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

.subckt vcii_1x_core Y X1 Z AGND IREF VDD VSS A G ZN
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
.ends vcii_1x_core

.subckt vcii_1x Y X1 Z AGND IREF VDD VSS
x1 Y X1 Z AGND IREF VDD VSS A A Z vcii_1x_core
.ends vcii_1x

.subckt RESARRAY_R1x4_R2x2_1483_CC R1P R1N R2P R2N SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr1_0 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr1_1 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr1_2 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr1_3 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr1_4 R1P R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr2_0 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr2_1 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr2_2 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr2_3 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr2_4 R2P R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr3_0 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr3_1 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr3_2 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr3_3 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr3_4 R1_2 R1_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr4_0 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr4_1 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr4_2 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr4_3 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr4_4 R1_2 R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr5_0 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr5_1 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr5_2 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr5_3 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr5_4 R2N R2_1 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr6_0 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr6_1 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr6_2 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr6_3 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr6_4 R1N R1_3 SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr7_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr7_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr7_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr7_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
xr7_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=21.045
.ends RESARRAY_R1x4_R2x2_1483_CC
.subckt rarray_cold R1P R1N R2P R2N SUB
x1 R1P R1N R2P R2N SUB RESARRAY_R1x4_R2x2_1483_CC
.ends rarray_cold

.subckt RESARRAY_R3x1_1186_CC R3P R3N SUB
xr0_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr0_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr0_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr0_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr0_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr1_0 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr1_1 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr1_2 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr1_3 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr1_4 R3P R3N SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr2_0 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr2_1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr2_2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr2_3 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
xr2_4 SUB SUB SUB sky130_fd_pr__res_xhigh_po_5p73 l=16.815
.ends RESARRAY_R3x1_1186_CC
.subckt r3_cold R3P R3N SUB
x1 R3P R3N SUB RESARRAY_R3x1_1186_CC
.ends r3_cold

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

.subckt allpass_cold VDD VSS AGND IREF IIN IOUT R3N VOUT
xmpin IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmpsplit nsplit IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
xmnsplit nsplit nsplit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnref1 iref1 nsplit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmnref2 iref2 nsplit VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xvcii1 IIN X1 IOUT Z1 AGND iref1 VDD VSS vcii
xvcii2 Y2 IOUT VOUT AGND iref2 VDD VSS vcii_1x
xr12 X1 AGND Z1 Y2 VSS rarray_cold
xr3 IOUT R3N VSS r3_cold
xc X1 AGND Y2 Z1 VSS carray
.ends allpass_cold
