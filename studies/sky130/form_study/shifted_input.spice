* series-form input stage behind PMOS level-shift followers, put in place of the folded input stage by run_study.py
* LEVEL SHIFT
XMBN pb ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMBP_1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMBP_2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMP1_1 g1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMP1_2 g1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMP1_3 g1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMP1_4 g1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMP2_1 g2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMP2_2 g2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMP2_3 g2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMP2_4 g2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
XMS1_1 vss inp g1 g1 sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XMS1_2 vss inp g1 g1 sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XMS1_3 vss inp g1 g1 sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XMS1_4 vss inp g1 g1 sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XMS2_1 vss inn g2 g2 sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XMS2_2 vss inn g2 g2 sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XMS2_3 vss inn g2 g2 sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XMS2_4 vss inn g2 g2 sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
* FOLLOWERS AND TAIL 1
XMB1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_1 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_2 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_3 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_4 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_5 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_6 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_7 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_8 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_9 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_10 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_11 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_12 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_13 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_14 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_15 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM11_16 t1 ib1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM1_1 vdd g1 s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_2 vdd g1 s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_3 vdd g1 s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_4 vdd g1 s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_5 vdd g1 s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_6 vdd g1 s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_7 vdd g1 s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_8 vdd g1 s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_1 vdd g2 s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_2 vdd g2 s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_3 vdd g2 s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_4 vdd g2 s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_5 vdd g2 s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_6 vdd g2 s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_7 vdd g2 s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_8 vdd g2 s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
* DEGENERATION
XR1a_1 s1 r1a_1 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1a_2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1a_3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1a_4 r1a_3 n3 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1b_1 s2 r1b_1 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1b_2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1b_3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1b_4 r1b_3 n4 vss sky130_fd_pr__res_high_po_1p41 L=4.5
