* ----------------------------------------------------------------------------
* servo.spice  DC servo: servo_core, sensing and injection resistors
* ----------------------------------------------------------------------------
* Each Rs pair sums V1p with Vxn into ina and V1n with Vxp into inb, so
* ina - inb is half the voltage across both R2. The injection is crossed
* exactly once: intn feeds the summing node whose R1 returns from outp
* (sumn), intp the one whose R1 returns from outn (sump). Same-side wiring
* closes the loop positively. Nothing but a one-square metal link sits
* between Vint and Rfb, and the stability bench breaks the loop there.

.subckt servo v1p v1n vxp vxn sump sumn chop servo_off vref ib vdd vss
xcore ina inb intp intn chop servo_off vref ib vdd vss servo_core

* Rs sensing network
xrs_ap v1p ina vss rs_chain
xrs_an vxn ina vss rs_chain
xrs_bn v1n inb vss rs_chain
xrs_bp vxp inb vss rs_chain

* Rfb injection, crossed once
rlink_p intp injp sky130_fd_pr__res_generic_m1 w=1 l=1
rlink_n intn injn sky130_fd_pr__res_generic_m1 w=1 l=1
xrfb_p  injp sump vss rfb_chain
xrfb_n  injn sumn vss rfb_chain

.ends servo

* ----------------------------------------------------------------------------
* Rs, 20 Mohm
* ----------------------------------------------------------------------------
* 20 series units of 1 Mohm, each a separate instance so that every unit
* draws its own mismatch.
.subckt rs_chain a b vss
xu0  a   n1  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu1  n1  n2  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu2  n2  n3  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu3  n3  n4  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu4  n4  n5  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu5  n5  n6  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu6  n6  n7  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu7  n7  n8  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu8  n8  n9  vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu9  n9  n10 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu10 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu11 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu12 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu13 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu14 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu15 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu16 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu17 n17 n18 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu18 n18 n19 vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
xu19 n19 b   vss sky130_fd_pr__res_high_po w=0.35 l=1005.3
.ends rs_chain

* ----------------------------------------------------------------------------
* Rfb, 309 kohm
* ----------------------------------------------------------------------------
* 34 groups of five R1 units (1.82 kohm, 1.41 um res_high_po), 309 kohm, so
* that Rfb tracks R1 in sheet, width and head resistance.
.subckt rfb_chain a b vss
xg0  a   n1  vss r_unit5
xg1  n1  n2  vss r_unit5
xg2  n2  n3  vss r_unit5
xg3  n3  n4  vss r_unit5
xg4  n4  n5  vss r_unit5
xg5  n5  n6  vss r_unit5
xg6  n6  n7  vss r_unit5
xg7  n7  n8  vss r_unit5
xg8  n8  n9  vss r_unit5
xg9  n9  n10 vss r_unit5
xg10 n10 n11 vss r_unit5
xg11 n11 n12 vss r_unit5
xg12 n12 n13 vss r_unit5
xg13 n13 n14 vss r_unit5
xg14 n14 n15 vss r_unit5
xg15 n15 n16 vss r_unit5
xg16 n16 n17 vss r_unit5
xg17 n17 n18 vss r_unit5
xg18 n18 n19 vss r_unit5
xg19 n19 n20 vss r_unit5
xg20 n20 n21 vss r_unit5
xg21 n21 n22 vss r_unit5
xg22 n22 n23 vss r_unit5
xg23 n23 n24 vss r_unit5
xg24 n24 n25 vss r_unit5
xg25 n25 n26 vss r_unit5
xg26 n26 n27 vss r_unit5
xg27 n27 n28 vss r_unit5
xg28 n28 n29 vss r_unit5
xg29 n29 n30 vss r_unit5
xg30 n30 n31 vss r_unit5
xg31 n31 n32 vss r_unit5
xg32 n32 n33 vss r_unit5
xg33 n33 b   vss r_unit5
.ends rfb_chain

.subckt r_unit5 a b vss
xu0 a  n1 vss sky130_fd_pr__res_high_po w=1.41 l=6.69
xu1 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=6.69
xu2 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=6.69
xu3 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=6.69
xu4 n4 b  vss sky130_fd_pr__res_high_po w=1.41 l=6.69
.ends r_unit5
