v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
chopper.sch  switch quad, break before make
------------------------------------------------------------} -820 -1000 0 0 0.4 0.4 {}
T {Phase drivers} -820 -880 0 0 0.35 0.35 {}
T {The cross-coupled NORs and the long-L delay pairs give each phase a gap,
so a pair of switches opens before the other pair closes.} -820 -850 0 0 0.22 0.22 {}
T {Switch quad} -820 -40 0 0 0.35 0.35 {}
T {a-x and b-y conduct while chop = 1, a-y and b-x while chop = 0} -820 -10 0 0 0.22 0.22 {}
C {devices/ipin.sym} -800 -650 0 0 {name=p1 lab=chop}
C {devices/iopin.sym} -800 80 0 1 {name=p2 lab=a}
C {devices/iopin.sym} -800 110 0 1 {name=p3 lab=b}
C {devices/iopin.sym} 1000 320 0 0 {name=p4 lab=x}
C {devices/iopin.sym} 1000 290 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -780 -960 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -780 -930 0 0 {name=p7 lab=vss}

T {Input inverter} -660 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -700 0 0 {name=MPin
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} -600 -600 0 0 {name=MNin
L=0.15
W=0.42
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
T {minimum logic, PMOS 2x} -660 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -730 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -580 -700 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l4 lab=vss}
N -800 -650 -700 -650 {lab=chop}
N -700 -650 -640 -650 {lab=chop}
N -620 -700 -640 -700 {lab=chop}
N -640 -700 -640 -650 {lab=chop}
N -640 -650 -640 -600 {lab=chop}
N -640 -600 -620 -600 {lab=chop}
N -580 -670 -580 -650 {lab=chopb}
N -580 -650 -580 -630 {lab=chopb}
N -580 -650 -460 -650 {lab=chopb}

T {NOR, straight phase} -420 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -800 0 0 {name=MPnors1
L=0.15
W=1.68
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
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=MPnors2
L=0.15
W=1.68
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
C {sky130_fd_pr/nfet_01v8.sym} -400 -600 0 0 {name=MNnors1
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} -300 -600 0 0 {name=MNnors2
L=0.15
W=0.42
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
T {series PMOS, 2x width} -340 -790 0 0 0.2 0.2 {}
T {minimum logic} -440 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -830 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -380 -800 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l8 lab=cn}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l11 lab=cn}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} -280 -570 0 1 {name=l13 lab=vss}
N -460 -650 -460 -800 {lab=chopb}
N -460 -800 -420 -800 {lab=chopb}
N -460 -650 -460 -600 {lab=chopb}
N -460 -600 -420 -600 {lab=chopb}
N -380 -770 -380 -730 {lab=nors}
N -380 -670 -380 -650 {lab=ps}
N -380 -650 -380 -630 {lab=ps}
N -380 -650 -280 -650 {lab=ps}
N -280 -650 -280 -630 {lab=ps}
N -280 -650 -180 -650 {lab=ps}

T {Delay, straight phase} -180 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -700 0 0 {name=MPsd1
L=0.5
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} -140 -600 0 0 {name=MNsd1
L=0.5
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 40 -700 0 0 {name=MPsd2
L=0.5
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 40 -600 0 0 {name=MNsd2
L=0.5
W=0.42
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
T {L = 0.5 sets the gap} -180 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 -730 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} -120 -700 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -120 -600 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -120 -570 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 60 -730 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 60 -700 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 60 -570 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} -60 -760 0 1 {name=l22 lab=sb}
C {devices/lab_pin.sym} 140 -650 0 1 {name=l23 lab=sn}
N -160 -700 -180 -700 {lab=ps}
N -180 -700 -180 -650 {lab=ps}
N -180 -650 -180 -600 {lab=ps}
N -180 -600 -160 -600 {lab=ps}
N -120 -670 -120 -650 {lab=sb}
N -120 -650 -120 -630 {lab=sb}
N -120 -650 -60 -650 {lab=sb}
N -60 -650 0 -650 {lab=sb}
N -60 -650 -60 -760 {lab=sb}
N 20 -700 0 -700 {lab=sb}
N 0 -700 0 -650 {lab=sb}
N 0 -650 0 -600 {lab=sb}
N 0 -600 20 -600 {lab=sb}
N 60 -670 60 -650 {lab=sn}
N 60 -650 60 -630 {lab=sn}
N 60 -650 140 -650 {lab=sn}

T {NOR, crossed phase} -420 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MPnorc1
L=0.15
W=1.68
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
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MPnorc2
L=0.15
W=1.68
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
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MNnorc1
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MNnorc2
L=0.15
W=0.42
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
T {series PMOS, 2x width} -340 -390 0 0 0.2 0.2 {}
T {minimum logic} -440 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l27 lab=sn}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l30 lab=sn}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l32 lab=vss}
N -700 -650 -700 -250 {lab=chop}
N -700 -250 -460 -250 {lab=chop}
N -460 -250 -460 -400 {lab=chop}
N -460 -400 -420 -400 {lab=chop}
N -460 -250 -460 -200 {lab=chop}
N -460 -200 -420 -200 {lab=chop}
N -380 -370 -380 -330 {lab=norc}
N -380 -270 -380 -250 {lab=pc}
N -380 -250 -380 -230 {lab=pc}
N -380 -250 -280 -250 {lab=pc}
N -280 -250 -280 -230 {lab=pc}
N -280 -250 -180 -250 {lab=pc}

T {Delay, crossed phase} -180 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -300 0 0 {name=MPcd1
L=0.5
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} -140 -200 0 0 {name=MNcd1
L=0.5
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 40 -300 0 0 {name=MPcd2
L=0.5
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 0 {name=MNcd2
L=0.5
W=0.42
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
T {L = 0.5 sets the gap} -180 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -120 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -120 -300 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -120 -200 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -120 -170 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} -60 -360 0 1 {name=l41 lab=cb}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l42 lab=cn}
N -160 -300 -180 -300 {lab=pc}
N -180 -300 -180 -250 {lab=pc}
N -180 -250 -180 -200 {lab=pc}
N -180 -200 -160 -200 {lab=pc}
N -120 -270 -120 -250 {lab=cb}
N -120 -250 -120 -230 {lab=cb}
N -120 -250 -60 -250 {lab=cb}
N -60 -250 0 -250 {lab=cb}
N -60 -250 -60 -360 {lab=cb}
N 20 -300 0 -300 {lab=cb}
N 0 -300 0 -250 {lab=cb}
N 0 -250 0 -200 {lab=cb}
N 0 -200 20 -200 {lab=cb}
N 60 -270 60 -250 {lab=cn}
N 60 -250 60 -230 {lab=cn}
N 60 -250 140 -250 {lab=cn}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=MNswax
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 200 0 1 {name=MPswax
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MNsway
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 200 0 1 {name=MPsway
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MNswbx
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 580 200 0 1 {name=MPswbx
L=0.15
W=0.42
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=MNswby
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 1 {name=MPswby
L=0.15
W=0.42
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
T {minimum low-Vt NMOS halves: 22 mV of threshold sigma against 56 mV for nfet_01v8, and they conduct at 0.7 V at ss_cold.
The minimum PMOS halves barely conduct at 0.7 V, but they cancel the NMOS junction leakage when hot.} 80 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 200 0 0 {name=l43 lab=sn}
C {devices/lab_pin.sym} 120 200 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 160 200 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 200 200 0 1 {name=l46 lab=sb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l47 lab=cn}
C {devices/lab_pin.sym} 320 200 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 360 200 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 400 200 0 1 {name=l50 lab=cb}
C {devices/lab_pin.sym} 480 200 0 0 {name=l51 lab=cn}
C {devices/lab_pin.sym} 520 200 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 560 200 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 600 200 0 1 {name=l54 lab=cb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l55 lab=sn}
C {devices/lab_pin.sym} 720 200 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 760 200 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 1 {name=l58 lab=sb}
N 120 170 120 150 {lab=a}
N 120 150 140 150 {lab=a}
N 140 150 160 150 {lab=a}
N 160 150 160 170 {lab=a}
N 120 230 120 250 {lab=x}
N 120 250 140 250 {lab=x}
N 140 250 160 250 {lab=x}
N 160 250 160 230 {lab=x}
N 320 170 320 150 {lab=a}
N 320 150 340 150 {lab=a}
N 340 150 360 150 {lab=a}
N 360 150 360 170 {lab=a}
N 320 230 320 250 {lab=y}
N 320 250 340 250 {lab=y}
N 340 250 360 250 {lab=y}
N 360 250 360 230 {lab=y}
N 520 170 520 150 {lab=b}
N 520 150 540 150 {lab=b}
N 540 150 560 150 {lab=b}
N 560 150 560 170 {lab=b}
N 520 230 520 250 {lab=x}
N 520 250 540 250 {lab=x}
N 540 250 560 250 {lab=x}
N 560 250 560 230 {lab=x}
N 720 170 720 150 {lab=b}
N 720 150 740 150 {lab=b}
N 740 150 760 150 {lab=b}
N 760 150 760 170 {lab=b}
N 720 230 720 250 {lab=y}
N 720 250 740 250 {lab=y}
N 740 250 760 250 {lab=y}
N 760 250 760 230 {lab=y}
N -800 80 140 80 {lab=a}
N 140 80 340 80 {lab=a}
N 140 80 140 150 {lab=a}
N 340 80 340 150 {lab=a}
N -800 110 540 110 {lab=b}
N 540 110 740 110 {lab=b}
N 540 110 540 150 {lab=b}
N 740 110 740 150 {lab=b}
N 140 250 140 320 {lab=x}
N 140 320 540 320 {lab=x}
N 540 320 1000 320 {lab=x}
N 540 250 540 320 {lab=x}
N 340 250 340 290 {lab=y}
N 340 290 740 290 {lab=y}
N 740 290 1000 290 {lab=y}
N 740 250 740 290 {lab=y}

C {devices/lab_wire.sym} -580 -650 0 0 {name=w1 sig_type=std_logic lab=chopb}
C {devices/lab_wire.sym} -380 -770 0 0 {name=w2 sig_type=std_logic lab=nors}
C {devices/lab_wire.sym} -280 -650 0 0 {name=w3 sig_type=std_logic lab=ps}
C {devices/lab_wire.sym} -380 -370 0 0 {name=w4 sig_type=std_logic lab=norc}
C {devices/lab_wire.sym} -280 -250 0 0 {name=w5 sig_type=std_logic lab=pc}
