* series-form input stage (NMOS followers on an NMOS tail 1), put in place of the folded input stage by run_study.py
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
XM1_1 vdd inp s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_2 vdd inp s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_3 vdd inp s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_4 vdd inp s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_5 vdd inp s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_6 vdd inp s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_7 vdd inp s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM1_8 vdd inp s1 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_1 vdd inn s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_2 vdd inn s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_3 vdd inn s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_4 vdd inn s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_5 vdd inn s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_6 vdd inn s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_7 vdd inn s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
XM2_8 vdd inn s2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.35 nf=5
* DEGENERATION
XR1a_1 s1 r1a_1 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1a_2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1a_3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1a_4 r1a_3 n3 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1b_1 s2 r1b_1 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1b_2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1b_3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po_1p41 L=4.5
XR1b_4 r1b_3 n4 vss sky130_fd_pr__res_high_po_1p41 L=4.5
