* gm_cell pieces in the naming of an RC extraction, for the noise split's device map
.subckt gm_cell inp inn outp outn vcm cmfb_o cmfb_i ib1 ib2 ibc vdd vss
X0 n3__a_628_6002t10 inp__label0xt4 s1__a_952_15988t36 s1__a_952_15988t36 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X1 s2__a_1770_15988t11 inn__label1xt28 n4 s2__a_1770_15988t11 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 n3__a_628_6002t7 n3__a_628_6002t6 t1__a_633_9978t1 vss__label11xt2 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 d5__a_806_556t4 n3__a_628_6002t56 t2 vss__label11xt14 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 vdd__label10xt70 vdd__label10xt68 vdd__label10xt70 vdd__label10xt69 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=0.35
X5 c1__a_828_12312t1 net_5_565_41_99 vss__label11xt40 sky130_fd_pr__res_high_po_1p41 l=5.9
X6 net_12_765_49_89 net_5_565_41_99__a_1113_8398t0 vss__label11xt36 sky130_fd_pr__res_high_po_1p41 l=5.9
X7 net_12_765_49_89__a_2553_9978t0 s1__a_952_15988t0 vss__label11xt27 sky130_fd_pr__res_high_po_1p41 l=5.9
X8 t1__a_633_9978t6 net_3_165_41_99__a_633_8398t0 vss__label11xt31 sky130_fd_pr__res_high_po_1p41 l=5.9
X9 vss__label11xt46 net_3_165_41_99 vss__label11xt45 sky130_fd_pr__res_high_po_1p41 l=5.9
X10 vss__label11xt33 vss__label11xt34 vss__label11xt32 sky130_fd_pr__res_high_po_1p41 l=5.9
Rw0 ibc__label9xn22 ibc__label9xt0 575.679
Rw1 net_5_565_41_99 net_5_565_41_99__a_1113_8398t0 24.7856
Rw2 net_12_765_49_89 net_12_765_49_89__a_2553_9978t0 33.5636
Rw3 net_3_165_41_99 net_3_165_41_99__a_633_8398t0 29.9419
C0 n3__a_628_6002t10 vss 1.2f
.ends gm_cell
