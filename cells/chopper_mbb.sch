v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
chopper_mbb.sch  switch quad, make before break
------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
T {phase drivers} -40 -700 0 0 0.3 0.3 {}
T {minimum logic} -20 -555 0 0 0.22 0.22 {}
T {half the PMOS width} -20 -455 0 0 0.22 0.22 {}
T {series pair, 2x width} 180 -555 0 0 0.22 0.22 {}
T {series pair, 2x width} 180 -335 0 0 0.22 0.22 {}
T {minimum logic} 180 -115 0 0 0.22 0.22 {}
T {minimum logic} 380 -115 0 0 0.22 0.22 {}
T {series pair, 2x width} 580 -555 0 0 0.22 0.22 {}
T {series pair, 2x width} 580 -335 0 0 0.22 0.22 {}
T {minimum logic} 580 -115 0 0 0.22 0.22 {}
T {minimum logic} 780 -115 0 0 0.22 0.22 {}
T {long L sets the gap} 980 -555 0 0 0.22 0.22 {}
T {half the PMOS width} 980 -455 0 0 0.22 0.22 {}
T {long L sets the gap} 1180 -555 0 0 0.22 0.22 {}
T {half the PMOS width} 1180 -455 0 0 0.22 0.22 {}
T {long L sets the gap} 1380 -555 0 0 0.22 0.22 {}
T {half the PMOS width} 1380 -455 0 0 0.22 0.22 {}
T {long L sets the gap} 1580 -555 0 0 0.22 0.22 {}
T {half the PMOS width} 1580 -455 0 0 0.22 0.22 {}
T {make before break, each pair is on while the other phase is not} -40 0 0 0 0.3 0.3 {}
T {low drop at folding current} -20 165 0 0 0.22 0.22 {}
T {PMOS half of the gate} 180 165 0 0 0.22 0.22 {}
T {matches MNswax} 380 165 0 0 0.22 0.22 {}
T {PMOS half of the gate} 580 165 0 0 0.22 0.22 {}
T {matches MNswax} 780 165 0 0 0.22 0.22 {}
T {PMOS half of the gate} 980 165 0 0 0.22 0.22 {}
T {matches MNswax} 1180 165 0 0 0.22 0.22 {}
T {PMOS half of the gate} 1380 165 0 0 0.22 0.22 {}
C {devices/ipin.sym} -360 -760 0 0 {name=p1 lab=chop}
C {devices/iopin.sym} -360 -730 0 0 {name=p2 lab=a}
C {devices/iopin.sym} -360 -700 0 0 {name=p3 lab=b}
C {devices/iopin.sym} -360 -670 0 0 {name=p4 lab=x}
C {devices/iopin.sym} -360 -640 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -360 -610 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -360 -580 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPin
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=chop}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=chopb}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNin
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
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 lab=chopb}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 lab=chop}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPnors1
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
C {devices/lab_pin.sym} 220 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l10 lab=chopb}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l11 lab=nors}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=MPnors2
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
C {devices/lab_pin.sym} 220 -410 0 1 {name=l13 lab=nors}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l14 lab=cn}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l15 lab=ps}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MNnors1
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
C {devices/lab_pin.sym} 220 -190 0 1 {name=l17 lab=ps}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l18 lab=chopb}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MNnors2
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
C {devices/lab_pin.sym} 420 -190 0 1 {name=l21 lab=ps}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l22 lab=cn}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MPnorc1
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
C {devices/lab_pin.sym} 620 -630 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l26 lab=chop}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l27 lab=norc}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MPnorc2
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
C {devices/lab_pin.sym} 620 -410 0 1 {name=l29 lab=norc}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l30 lab=sn}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l31 lab=pc}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MNnorc1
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
C {devices/lab_pin.sym} 620 -190 0 1 {name=l33 lab=pc}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l34 lab=chop}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=MNnorc2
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
C {devices/lab_pin.sym} 820 -190 0 1 {name=l37 lab=pc}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l38 lab=sn}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPsd1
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
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l42 lab=ps}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l43 lab=sb}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MNsd1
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
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l45 lab=sb}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l46 lab=ps}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MPsd2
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
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l50 lab=sb}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l51 lab=sn}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MNsd2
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
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l53 lab=sn}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l54 lab=sb}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPcd1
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
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l58 lab=pc}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l59 lab=cb}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MNcd1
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
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l61 lab=cb}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l62 lab=pc}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPcd2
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
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l66 lab=cb}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l67 lab=cn}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MNcd2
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
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l69 lab=cn}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l70 lab=cb}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNswax
L=0.15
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
C {devices/lab_pin.sym} 20 90 0 1 {name=l73 lab=a}
C {devices/lab_pin.sym} -20 120 0 0 {name=l74 lab=cb}
C {devices/lab_pin.sym} 20 150 0 1 {name=l75 lab=x}
C {devices/lab_pin.sym} 20 120 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MPswax
L=0.15
W=2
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
C {devices/lab_pin.sym} 220 90 0 1 {name=l77 lab=a}
C {devices/lab_pin.sym} 180 120 0 0 {name=l78 lab=cn}
C {devices/lab_pin.sym} 220 150 0 1 {name=l79 lab=x}
C {devices/lab_pin.sym} 220 120 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MNswby
L=0.15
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
C {devices/lab_pin.sym} 420 90 0 1 {name=l81 lab=b}
C {devices/lab_pin.sym} 380 120 0 0 {name=l82 lab=cb}
C {devices/lab_pin.sym} 420 150 0 1 {name=l83 lab=y}
C {devices/lab_pin.sym} 420 120 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MPswby
L=0.15
W=2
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
C {devices/lab_pin.sym} 620 90 0 1 {name=l85 lab=b}
C {devices/lab_pin.sym} 580 120 0 0 {name=l86 lab=cn}
C {devices/lab_pin.sym} 620 150 0 1 {name=l87 lab=y}
C {devices/lab_pin.sym} 620 120 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MNsway
L=0.15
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
C {devices/lab_pin.sym} 820 90 0 1 {name=l89 lab=a}
C {devices/lab_pin.sym} 780 120 0 0 {name=l90 lab=sb}
C {devices/lab_pin.sym} 820 150 0 1 {name=l91 lab=y}
C {devices/lab_pin.sym} 820 120 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=MPsway
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 90 0 1 {name=l93 lab=a}
C {devices/lab_pin.sym} 980 120 0 0 {name=l94 lab=sn}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l95 lab=y}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MNswbx
L=0.15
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
C {devices/lab_pin.sym} 1220 90 0 1 {name=l97 lab=b}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l98 lab=sb}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l99 lab=x}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 120 0 0 {name=MPswbx
L=0.15
W=2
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
C {devices/lab_pin.sym} 1420 90 0 1 {name=l101 lab=b}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l102 lab=sn}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l103 lab=x}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l104 lab=vdd}
