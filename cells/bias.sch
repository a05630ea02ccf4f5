v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  constant-gm reference with three current sinks
------------------------------------------------------------} 0 -980 0 0 0.4 0.4 {}
C {devices/iopin.sym} 20 -820 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 20 -790 0 0 {name=p5 lab=vss}

T {Start-up} 40 -700 0 0 0.35 0.35 {}
T {Msk pulls vp low while the core is off. Mss copies Mn2,
so once the core conducts su falls and the kick turns off.} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=Msp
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=Mss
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -330 0 0 {name=Msk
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
T {0.6 uA pull-up, L=20 keeps it weak} 20 -540 0 0 0.2 0.2 {}
T {copy of Mn2, overrides the pull-up} 20 -180 0 0 0.2 0.2 {}
T {kick, off with su near 0} 240 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l4 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 200 -330 0 0 {name=w1 sig_type=std_logic lab=su}
N 120 -420 120 -330 {lab=su}
N 120 -330 120 -280 {lab=su}
N 120 -330 280 -330 {lab=su}
N 320 -360 320 -400 {lab=vp}
N 320 -400 480 -400 {lab=vp}

T {Beta-multiplier core} 440 -700 0 0 0.35 0.35 {}
T {Mp2 is four times Mp1, so the gm of Mp1 is 1/R1.} 440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -450 0 1 {name=Mp1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -450 0 0 {name=Mp2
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
C {sky130_fd_pr/res_high_po.sym} 820 -580 0 0 {name=R1
W=1
L=64.5
model=res_high_po
spiceprefix=X
mult=1}
T {W/L 10, moderate inversion at 5 uA} 340 -520 0 0 0.2 0.2 {}
T {K = 4, own well to avoid body effect} 920 -450 0 0 0.2 0.2 {}
T {21 kohm sets 5 uA per branch} 920 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -580 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 660 -450 0 0 {name=w2 sig_type=std_logic lab=vp}
C {devices/lab_wire.sym} 860 -480 0 0 {name=w3 sig_type=std_logic lab=vr}
N 520 -450 560 -450 {lab=vp}
N 560 -450 780 -450 {lab=vp}
N 560 -450 560 -380 {lab=vp}
N 560 -380 480 -380 {lab=vp}
N 480 -420 480 -400 {lab=vp}
N 480 -400 480 -380 {lab=vp}
N 480 -380 480 -280 {lab=vp}
N 820 -550 820 -510 {lab=vr}
N 820 -510 820 -480 {lab=vr}
N 820 -450 860 -450 {lab=vr}
N 860 -450 860 -510 {lab=vr}
N 860 -510 820 -510 {lab=vr}

C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 1 {name=Mc1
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=Mc2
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
T {cascode, holds x1 at x2} 340 -190 0 0 0.2 0.2 {}
T {cascode of the diode side} 920 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l14 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l15 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 740 -350 0 0 {name=w4 sig_type=std_logic lab=vn}
N 820 -420 820 -350 {lab=vn}
N 820 -350 820 -280 {lab=vn}
N 820 -350 650 -350 {lab=vn}
N 650 -350 650 -50 {lab=vn}

C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 1 {name=Mn1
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=Mn2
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
T {unit mirror, long L} 340 10 0 0 0.2 0.2 {}
T {unit mirror, gate from vn} 920 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 480 -150 0 0 {name=w5 sig_type=std_logic lab=x1}
C {devices/lab_wire.sym} 820 -150 0 0 {name=w6 sig_type=std_logic lab=x2}
N 480 -220 480 -80 {lab=x1}
N 820 -220 820 -80 {lab=x2}
N 520 -50 650 -50 {lab=vn}
N 650 -50 780 -50 {lab=vn}

T {Cascode bias} 1240 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -450 0 0 {name=Mpc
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=Mnc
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
T {quarter of Mp1, 1.25 uA} 1240 -520 0 0 0.2 0.2 {}
T {weak diode, vc near Vgs + 0.25 V} 1240 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l21 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1320 -370 0 0 {name=w7 sig_type=std_logic lab=vc}
N 1320 -420 1320 -320 {lab=vc}
N 1320 -320 1320 -280 {lab=vc}
N 1320 -320 1260 -320 {lab=vc}
N 1260 -320 1260 -250 {lab=vc}
N 1260 -250 1280 -250 {lab=vc}

T {Output sinks} 1540 -700 0 0 0.35 0.35 {}
T {10 uA each, cascoded on vc} 1540 -660 0 0 0.2 0.2 {}
C {devices/opin.sym} 1620 -420 3 0 {name=p1 lab=ib_in}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=Mcasc_in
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=Msink_in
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
T {two cascode units} 1540 -190 0 0 0.2 0.2 {}
T {two units, 10 uA} 1540 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l26 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l28 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1620 -150 0 0 {name=w8 sig_type=std_logic lab=xs_in}
N 1620 -420 1620 -280 {lab=ib_in}
N 1620 -220 1620 -80 {lab=xs_in}

C {devices/opin.sym} 1920 -420 3 0 {name=p2 lab=ib_out}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=Mcasc_out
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -50 0 0 {name=Msink_out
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
T {two cascode units} 1840 -190 0 0 0.2 0.2 {}
T {two units, 10 uA} 1840 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l31 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -50 0 0 {name=l33 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1920 -150 0 0 {name=w9 sig_type=std_logic lab=xs_out}
N 1920 -420 1920 -280 {lab=ib_out}
N 1920 -220 1920 -80 {lab=xs_out}

C {devices/opin.sym} 2220 -420 3 0 {name=p3 lab=ib_servo}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=Mcasc_servo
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 -50 0 0 {name=Msink_servo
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
T {two cascode units} 2140 -190 0 0 0.2 0.2 {}
T {two units, 10 uA} 2140 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l36 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l38 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2220 -50 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -20 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2220 -150 0 0 {name=w10 sig_type=std_logic lab=xs_servo}
N 2220 -420 2220 -280 {lab=ib_servo}
N 2220 -220 2220 -80 {lab=xs_servo}
