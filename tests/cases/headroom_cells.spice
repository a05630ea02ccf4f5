* made-up cells for the headroom device search
.subckt input_stage inp inn outp outn vref ib vdd vss
XMtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=160 nf=32
XMloadp mid_p cm_mirror vss vss sky130_fd_pr__nfet_01v8 L=8
+ W=31.5 nf=21
XMloadn vss cm_mirror mid_n vss sky130_fd_pr__nfet_01v8 L=8 W=31.5 nf=21
XC1 outp inp sky130_fd_pr__cap_mim_m3_1 W=42 L=42
.ends
.subckt servo_core ina inb intp intn chop servo_off vref ib vdd vss
X0 vdd ib tail vdd sky130_fd_pr__pfet_01v8 w=5 l=2
X1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2
X2 tail gp da tail sky130_fd_pr__pfet_01v8_lvt w=5 l=1
.ends
