v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch  constant-gm reference with three current sinks
--------------------------------------------------------} -300 -900 0 0 0.3 0.3 {}
C {devices/opin.sym} -260 -760 0 0 {name=p1 lab=ib_in}
C {devices/opin.sym} -260 -730 0 0 {name=p2 lab=ib_out}
C {devices/opin.sym} -260 -700 0 0 {name=p3 lab=ib_servo}
C {devices/iopin.sym} -260 -670 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -260 -640 0 0 {name=p5 lab=vss}
T {Start-up} -20 -600 0 0 0.3 0.3 {}
T {Beta-multiplier core} 530 -720 0 0 0.3 0.3 {}
T {Cascode bias} 1630 -600 0 0 0.3 0.3 {}
T {Output sinks} 2180 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=Msp
L=20
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l3 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {0.6 uA pull-up, L=20 keeps it weak} 130 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mss
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {copy of Mn2, overrides the pull-up} 130 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Msk
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 20 0 1 {name=l9 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} -20 50 0 0 {name=l10 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 20 80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l12 sig_type=std_logic lab=vss}
T {kick, off with su near 0} 130 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -630 0 0 {name=R1
W=1
L=64.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -660 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=l14 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1080 -630 0 0 {name=l15 sig_type=std_logic lab=vss}
T {21 kohm sets 5 uA per branch} 1230 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -450 0 0 {name=Mp1
L=4
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -480 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 -450 0 0 {name=l17 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 570 -420 0 1 {name=l18 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 570 -450 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {W/L 10, moderate inversion at 5 uA} 680 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -450 0 0 {name=Mp2
L=4
W=160
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -480 0 1 {name=l20 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1080 -450 0 0 {name=l21 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l22 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l23 sig_type=std_logic lab=vr}
T {K = 4, own well to avoid body effect} 1230 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -200 0 0 {name=Mc1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -230 0 1 {name=l24 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l25 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 570 -170 0 1 {name=l26 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
T {cascode, holds x1 at x2} 680 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=Mc2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l28 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l29 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l30 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
T {cascode of the diode side} 1230 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 50 0 0 {name=Mn1
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 20 0 1 {name=l32 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 530 50 0 0 {name=l33 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 570 80 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 50 0 1 {name=l35 sig_type=std_logic lab=vss}
T {unit mirror, long L} 680 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=Mn2
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l36 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l37 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l39 sig_type=std_logic lab=vss}
T {unit mirror, gate from vn} 1230 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -450 0 0 {name=Mpc
L=4
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -480 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1630 -450 0 0 {name=l41 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1670 -420 0 1 {name=l42 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1670 -450 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {quarter of Mp1, 1.25 uA} 1780 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -200 0 0 {name=Mnc
L=8
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -230 0 1 {name=l44 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1630 -200 0 0 {name=l45 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1670 -170 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 -200 0 1 {name=l47 sig_type=std_logic lab=vss}
T {weak diode, vc near Vgs + 0.25 V} 1780 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=Mcasc_in
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l48 sig_type=std_logic lab=ib_in}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l49 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l50 sig_type=std_logic lab=xs_in}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l51 sig_type=std_logic lab=vss}
T {two cascode units} 2330 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 50 0 0 {name=Msink_in
L=4
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 20 0 1 {name=l52 sig_type=std_logic lab=xs_in}
C {devices/lab_pin.sym} 2180 50 0 0 {name=l53 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l55 sig_type=std_logic lab=vss}
T {two units, 10 uA} 2330 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -200 0 0 {name=Mcasc_out
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2770 -230 0 1 {name=l56 sig_type=std_logic lab=ib_out}
C {devices/lab_pin.sym} 2730 -200 0 0 {name=l57 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2770 -170 0 1 {name=l58 sig_type=std_logic lab=xs_out}
C {devices/lab_pin.sym} 2770 -200 0 1 {name=l59 sig_type=std_logic lab=vss}
T {two cascode units} 2880 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 50 0 0 {name=Msink_out
L=4
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2770 20 0 1 {name=l60 sig_type=std_logic lab=xs_out}
C {devices/lab_pin.sym} 2730 50 0 0 {name=l61 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2770 80 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 50 0 1 {name=l63 sig_type=std_logic lab=vss}
T {two units, 10 uA} 2880 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=Mcasc_servo
L=1
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l64 sig_type=std_logic lab=ib_servo}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l65 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l66 sig_type=std_logic lab=xs_servo}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l67 sig_type=std_logic lab=vss}
T {two cascode units} 3430 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 50 0 0 {name=Msink_servo
L=4
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 20 0 1 {name=l68 sig_type=std_logic lab=xs_servo}
C {devices/lab_pin.sym} 3280 50 0 0 {name=l69 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 3320 80 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 50 0 1 {name=l71 sig_type=std_logic lab=vss}
T {two units, 10 uA} 3430 35 0 0 0.2 0.2 {}
