* gm_cell, written by gortunesizer.netlist from design/sky130/sizes.json; do not edit
.subckt gm_cell inp inn outp outn vcm cmfb_o cmfb_i ib1 ib2 ibc vdd vss
* INPUT PAIR AND TAIL 1
XMB1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_1 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_2 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_3 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_4 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_5 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_6 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_7 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_8 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_9 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_10 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_11 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_12 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_13 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_14 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_15 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM11_16 c1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM1_1 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_2 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_3 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_4 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_5 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_6 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_7 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_8 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_9 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_10 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_11 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_12 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_13 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_14 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_15 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM1_16 n3 inp s1 s1 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_1 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_2 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_3 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_4 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_5 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_6 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_7 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_8 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_9 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_10 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_11 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_12 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_13 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_14 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_15 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
XM2_16 n4 inn s2 s2 sky130_fd_pr__pfet_01v8 W=25.25 L=0.5 nf=5
* DEGENERATION AND LIFT
XR1a_1 c1 r1a_1 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR1a_2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR1a_3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR1a_4 r1a_3 s1 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR1b_1 c1 r1b_1 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR1b_2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR1b_3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR1b_4 r1b_3 s2 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR2_1 t1 r2_1 vss sky130_fd_pr__res_high_po_1p41 L=5.48
XR2_2 r2_1 vss vss sky130_fd_pr__res_high_po_1p41 L=5.48
* DIODES, OUTER PAIR AND TAIL 2
XM3_1 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_2 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_3 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_4 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_5 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_6 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_7 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_8 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_9 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_10 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_11 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM3_12 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_1 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_2 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_3 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_4 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_5 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_6 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_7 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_8 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_9 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_10 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_11 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM4_12 n4 n4 t1 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_1 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_2 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_3 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_4 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_5 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_6 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_7 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_8 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_9 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_10 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_11 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_12 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_13 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_14 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_15 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_16 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_17 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_18 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_19 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM5_20 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_1 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_2 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_3 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_4 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_5 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_6 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_7 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_8 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_9 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_10 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_11 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_12 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_13 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_14 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_15 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_16 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_17 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_18 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_19 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XM6_20 d6 n4 t2 vss sky130_fd_pr__nfet_01v8 W=4.7 L=1.5 nf=1
XMB2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_1 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_2 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_3 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_4 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_5 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_6 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_7 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_8 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_9 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_10 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_11 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_12 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_13 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_14 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_15 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM12_16 t2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
* CASCODES AND LOADS
XMC1 ibc ibc nbc vss sky130_fd_pr__nfet_01v8 W=5.2 L=0.5 nf=1
XMC2 nbc nbc vss vss sky130_fd_pr__nfet_01v8 W=5.2 L=0.5 nf=1
XM7 outp ibc d5 vss sky130_fd_pr__nfet_01v8 W=20.8 L=0.5 nf=4
XM8 outn ibc d6 vss sky130_fd_pr__nfet_01v8 W=20.8 L=0.5 nf=4
XM9_1 outp cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM9_2 outp cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM9_3 outp cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM9_4 outp cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM9_5 outp cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM9_6 outp cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM9_7 outp cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM9_8 outp cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM10_1 outn cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM10_2 outn cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM10_3 outn cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM10_4 outn cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM10_5 outn cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM10_6 outn cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM10_7 outn cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM10_8 outn cmfb_i vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
* COMMON-MODE FEEDBACK
XM13 x outp tc1 vss sky130_fd_pr__nfet_01v8 W=4.55 L=0.5 nf=1
XM14 cmfb_o vcm tc1 vss sky130_fd_pr__nfet_01v8 W=4.55 L=0.5 nf=1
XM15 x outn tc2 vss sky130_fd_pr__nfet_01v8 W=4.55 L=0.5 nf=1
XM16 cmfb_o vcm tc2 vss sky130_fd_pr__nfet_01v8 W=4.55 L=0.5 nf=1
XM17 tc1 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM18 tc2 ib2 vss vss sky130_fd_pr__nfet_01v8 W=4.35 L=1 nf=1
XM19 x x vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
XM20 cmfb_o cmfb_o vdd vdd sky130_fd_pr__pfet_01v8 W=4.35 L=1 nf=1
* COMMON-MODE COMPENSATION
XM21 outp ccp outp outp sky130_fd_pr__pfet_01v8 W=22.5 L=2 nf=5
XM23 cmfb_i ccp cmfb_i cmfb_i sky130_fd_pr__pfet_01v8 W=22.5 L=2 nf=5
XM25 ccp vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
XM22 outn ccn outn outn sky130_fd_pr__pfet_01v8 W=22.5 L=2 nf=5
XM24 cmfb_i ccn cmfb_i cmfb_i sky130_fd_pr__pfet_01v8 W=22.5 L=2 nf=5
XM26 ccn vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
.ends gm_cell
