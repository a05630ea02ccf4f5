v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
servo_core.sch  chopped servo integrator amplifier
------------------------------------------------------------} -1300 -1200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1260 -1060 0 0 {name=p7 lab=chop}
C {devices/ipin.sym} -1260 -1030 0 0 {name=p9 lab=vref}
C {devices/iopin.sym} -1260 -1000 0 0 {name=p10 lab=ib}
C {devices/iopin.sym} -1260 -970 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -1260 -940 0 0 {name=p12 lab=vss}

T {Bias} -1140 -1000 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -900 0 0 {name=MPbias
L=2
W=60
nf=4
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
T {10 uA diode, 15 um fingers, low density
so every ib mirror keeps 100 mV above vdsat cold} -1150 -850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 -930 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -1080 -900 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -1120 -900 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} -1080 -870 0 1 {name=l4 lab=ib}

C {sky130_fd_pr/pfet_01v8.sym} -900 -900 0 0 {name=MPcasbias
L=2
W=30
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} -900 -760 0 0 {name=MNcasbias
L=2
W=10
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
T {5 uA into the PMOS cascode reference} -960 -990 0 0 0.2 0.2 {}
T {wide diode, weak inversion like MNcasref} -960 -700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -880 -930 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -880 -900 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -920 -900 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} -880 -830 0 1 {name=l8 lab=vbnm}
C {devices/lab_pin.sym} -920 -760 0 0 {name=l9 lab=vbnm}
C {devices/lab_pin.sym} -880 -760 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -880 -730 0 1 {name=l11 lab=vss}
N -880 -870 -880 -830 {lab=vbnm}
N -880 -830 -880 -790 {lab=vbnm}

C {sky130_fd_pr/pfet_01v8.sym} -700 -900 0 0 {name=MPcasref
L=2
W=1.2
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
C {sky130_fd_pr/nfet_01v8.sym} -700 -760 0 0 {name=MNcasref
L=2
W=10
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
T {diode, sets vbpc so that the loads and
MNcasref keep equal room cold} -760 -990 0 0 0.2 0.2 {}
T {weak inversion, so vdsat stays under vbpc cold} -760 -700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 -930 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -680 -900 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -720 -900 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} -680 -830 0 1 {name=l15 lab=vbpc}
C {devices/lab_pin.sym} -720 -760 0 0 {name=l16 lab=vbnm}
C {devices/lab_pin.sym} -680 -760 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -680 -730 0 1 {name=l18 lab=vss}
N -680 -870 -680 -830 {lab=vbpc}
N -680 -830 -680 -790 {lab=vbpc}

T {Input chopper and pair} -1200 -640 0 0 0.35 0.35 {}
C {devices/iopin.sym} -1200 -520 0 1 {name=p1 lab=ina}
C {devices/iopin.sym} -1200 -480 0 1 {name=p2 lab=inb}
C {chopper.sym} -900 -500 0 0 {name=xchopin}
T {break before make at the high-impedance inputs} -980 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -900 -580 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -940 -420 0 0 {name=l20 lab=chop}
C {devices/lab_pin.sym} -860 -420 0 1 {name=l21 lab=vss}
N -1200 -520 -1120 -520 {lab=ina}
N -1120 -520 -980 -520 {lab=ina}
N -1200 -480 -1080 -480 {lab=inb}
N -1080 -480 -980 -480 {lab=inb}

C {sky130_fd_pr/pfet_01v8.sym} -600 -900 0 0 {name=MPtail
L=2
W=120
nf=8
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
T {20 uA tail} -620 -990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -930 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -580 -900 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -620 -900 0 0 {name=l24 lab=ib}
C {devices/lab_pin.sym} -580 -620 0 1 {name=l25 lab=tail}
N -580 -870 -580 -620 {lab=tail}
N -580 -620 -580 -580 {lab=tail}
N -580 -580 -640 -580 {lab=tail}
N -580 -580 -520 -580 {lab=tail}
N -640 -580 -640 -530 {lab=tail}
N -520 -580 -520 -530 {lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -660 -500 0 0 {name=MPina
L=1
W=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -500 0 1 {name=MPinb
L=1
W=20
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
T {weak inversion pair, matched} -700 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -640 -500 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l27 lab=tail}
N -820 -520 -740 -520 {lab=gp}
N -740 -520 -740 -500 {lab=gp}
N -740 -500 -680 -500 {lab=gp}
N -820 -480 -760 -480 {lab=gn}
N -760 -480 -760 -560 {lab=gn}
N -760 -560 -460 -560 {lab=gn}
N -460 -560 -460 -500 {lab=gn}
N -460 -500 -480 -500 {lab=gn}

T {Folded cascode with current-domain choppers} -340 -1060 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -900 0 0 {name=MPloadb
L=2
W=30
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} -180 -900 0 0 {name=MPloada
L=2
W=30
nf=2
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
T {5 uA folded loads, matched} -320 -990 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -930 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -280 -900 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -320 -900 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} -160 -930 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -160 -900 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -200 -900 0 0 {name=l33 lab=ib}

C {chopper_mbb.sym} 0 -760 0 0 {name=xchopload}
T {load chopper} -40 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -840 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -40 -680 0 0 {name=l35 lab=chop}
C {devices/lab_pin.sym} 40 -680 0 1 {name=l36 lab=vss}
N -160 -870 -160 -780 {lab=pla}
N -160 -780 -80 -780 {lab=pla}
N -280 -870 -280 -740 {lab=plb}
N -280 -740 -80 -740 {lab=plb}

C {sky130_fd_pr/pfet_01v8.sym} 160 -680 0 0 {name=MPcasp
L=2
W=32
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -680 0 0 {name=MPcasn
L=2
W=32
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
T {PMOS cascodes at 5 uA} 200 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -680 0 0 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 180 -680 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 320 -680 0 0 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 360 -680 0 1 {name=l40 lab=vdd}
N 80 -740 180 -740 {lab=pcp}
N 180 -740 180 -710 {lab=pcp}
N 80 -780 360 -780 {lab=pcn}
N 360 -780 360 -710 {lab=pcn}

C {sky130_fd_pr/nfet_01v8.sym} 160 -540 0 0 {name=MNcasp
L=2
W=64
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 340 -540 0 0 {name=MNcasn
L=2
W=64
nf=4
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
T {NMOS cascodes at low density, so they keep Vds above Vdsat hot} 200 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -540 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 180 -540 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 320 -540 0 0 {name=l43 lab=vbnc}
C {devices/lab_pin.sym} 360 -540 0 1 {name=l44 lab=vss}
N 180 -650 180 -600 {lab=s1p}
N 180 -600 180 -570 {lab=s1p}
N 360 -650 360 -620 {lab=s1n}
N 360 -620 360 -570 {lab=s1n}

C {chopper_mbb.sym} 0 -400 0 0 {name=xchopsink}
T {folding-node chopper} -40 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -480 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l46 lab=chop}
C {devices/lab_pin.sym} 40 -320 0 1 {name=l47 lab=vss}
N -640 -470 -640 -420 {lab=da}
N -640 -420 -640 -280 {lab=da}
N -640 -420 -80 -420 {lab=da}
N -520 -470 -520 -380 {lab=db}
N -520 -380 -520 -280 {lab=db}
N -520 -380 -80 -380 {lab=db}
N 360 -510 360 -420 {lab=ncn}
N 360 -420 80 -420 {lab=ncn}
N 180 -510 180 -380 {lab=ncp}
N 180 -380 80 -380 {lab=ncp}

C {sky130_fd_pr/nfet_01v8.sym} -660 -250 0 0 {name=MNsinka
L=4
W=32
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 1 {name=MNsinkb
L=4
W=32
nf=4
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
T {15 uA sinks, low Vdsat, matched} -700 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 -250 0 0 {name=l48 lab=cmctl}
C {devices/lab_pin.sym} -640 -250 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} -640 -220 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l51 lab=cmctl}
C {devices/lab_pin.sym} -520 -250 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} -520 -220 0 0 {name=l53 lab=vss}

T {Second stage and Miller compensation} 560 -1060 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MPoutp
L=2
W=90
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MNoutp
L=1
W=20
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
C {sky130_fd_pr/res_high_po.sym} 460 -740 2 0 {name=Rzp
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -800 3 0 {name=Ccp model=cap_mim_m3_1 W=47.8 L=47.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_generic_m1.sym} 700 -760 3 0 {name=Rlinkp
W=1
L=1
model=res_generic_m1
mult=1}
T {15 uA output source} 640 -960 0 0 0.2 0.2 {}
T {15 uA output sink} 640 -420 0 0 0.2 0.2 {}
T {zero past 1/gm, in the left half plane, for phase lead at both crossovers} 380 -700 0 0 0.2 0.2 {}
T {Miller, sets UGF} 500 -860 0 0 0.2 0.2 {}
T {loop break link} 670 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l56 lab=ib}
C {devices/lab_pin.sym} 480 -740 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l59 lab=vss}
N 180 -600 460 -600 {lab=s1p}
N 460 -600 540 -600 {lab=s1p}
N 460 -600 460 -710 {lab=s1p}
N 540 -600 540 -450 {lab=s1p}
N 540 -450 580 -450 {lab=s1p}
N 460 -770 460 -800 {lab=zp}
N 460 -800 510 -800 {lab=zp}
N 570 -800 620 -800 {lab=ao_p}
N 620 -870 620 -800 {lab=ao_p}
N 620 -800 620 -760 {lab=ao_p}
N 620 -760 620 -480 {lab=ao_p}
N 620 -760 670 -760 {lab=ao_p}
N 730 -760 760 -760 {lab=intp}
N 760 -760 760 -300 {lab=intp}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=MPoutn
L=2
W=90
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MNoutn
L=1
W=20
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
C {sky130_fd_pr/res_high_po.sym} 860 -740 2 0 {name=Rzn
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -800 3 0 {name=Ccn model=cap_mim_m3_1 W=47.8 L=47.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_generic_m1.sym} 1100 -760 3 0 {name=Rlinkn
W=1
L=1
model=res_generic_m1
mult=1}
T {matches MPoutp} 1040 -960 0 0 0.2 0.2 {}
T {matches MNoutp} 1040 -420 0 0 0.2 0.2 {}
T {matches Rzp} 780 -700 0 0 0.2 0.2 {}
T {matches Ccp} 900 -860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l62 lab=ib}
C {devices/lab_pin.sym} 880 -740 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l65 lab=vss}
N 360 -620 860 -620 {lab=s1n}
N 860 -620 940 -620 {lab=s1n}
N 860 -620 860 -710 {lab=s1n}
N 940 -620 940 -450 {lab=s1n}
N 940 -450 980 -450 {lab=s1n}
N 860 -770 860 -800 {lab=zn}
N 860 -800 910 -800 {lab=zn}
N 970 -800 1020 -800 {lab=ao_n}
N 1020 -870 1020 -800 {lab=ao_n}
N 1020 -800 1020 -760 {lab=ao_n}
N 1020 -760 1020 -480 {lab=ao_n}
N 1020 -760 1070 -760 {lab=ao_n}
N 1130 -760 1160 -760 {lab=intn}
N 1160 -760 1160 -300 {lab=intn}

T {Output common-mode feedback} 820 -340 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 860 -250 3 0 {name=Rcmp
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1060 -250 1 0 {name=Rcmn
W=0.35
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -170 1 0 {name=Ccmp model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -170 3 0 {name=Ccmn model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {CM sense, light load} 820 -300 0 0 0.2 0.2 {}
T {lead across sense} 820 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=l67 lab=vss}
N 760 -300 760 -250 {lab=intp}
N 760 -250 830 -250 {lab=intp}
N 760 -250 760 -170 {lab=intp}
N 760 -170 830 -170 {lab=intp}
N 760 -170 760 250 {lab=intp}
N 890 -250 960 -250 {lab=cm}
N 960 -250 1030 -250 {lab=cm}
N 890 -170 960 -170 {lab=cm}
N 960 -170 1030 -170 {lab=cm}
N 960 -250 960 -170 {lab=cm}
N 960 -170 960 -100 {lab=cm}
N 960 -100 1280 -100 {lab=cm}
N 1160 -300 1160 -250 {lab=intn}
N 1160 -250 1090 -250 {lab=intn}
N 1160 -250 1160 -170 {lab=intn}
N 1160 -170 1090 -170 {lab=intn}
N 1160 -170 1160 300 {lab=intn}

C {sky130_fd_pr/pfet_01v8.sym} 1350 -900 0 0 {name=MPcmtail
L=2
W=45
nf=3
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
T {7.5 uA CMFB tail} 1390 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1370 -930 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1370 -900 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1330 -900 0 0 {name=l70 lab=ib}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l71 lab=cmtail}
N 1370 -870 1370 -200 {lab=cmtail}
N 1370 -200 1370 -160 {lab=cmtail}
N 1370 -160 1320 -160 {lab=cmtail}
N 1320 -160 1320 -130 {lab=cmtail}
N 1370 -160 1420 -160 {lab=cmtail}
N 1420 -160 1420 -130 {lab=cmtail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -100 0 0 {name=MPcma
L=1
W=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -100 0 1 {name=MPcmb
L=1
W=6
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
T {CM error pair, matched} 1500 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l72 lab=cmtail}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l73 lab=cmtail}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l74 lab=vref}

C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MNcmcas
L=2
W=48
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=MNcmctl
L=4
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 20 0 1 {name=MNdumpcas
L=2
W=48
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 120 0 1 {name=MNcmdump
L=4
W=8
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
T {cascode at the density of MNcasn} 1500 20 0 0 0.2 0.2 {}
T {one sink finger, 1:4 mirror} 1500 120 0 0 0.2 0.2 {}
T {the diodes sit under cascodes so that their Vds matches the sinks} 1160 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l75 lab=vbnc}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l79 lab=vbnc}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1240 -40 0 0 {name=l83 lab=cmctl}
N 1320 -70 1320 -40 {lab=cmctl}
N 1320 -40 1320 -10 {lab=cmctl}
N 1320 -40 1240 -40 {lab=cmctl}
N 1240 -40 1240 120 {lab=cmctl}
N 1240 120 1280 120 {lab=cmctl}
N 1320 50 1320 90 {lab=cmx}
N 1420 -70 1420 -40 {lab=cmdump}
N 1420 -40 1420 -10 {lab=cmdump}
N 1420 -40 1500 -40 {lab=cmdump}
N 1500 -40 1500 120 {lab=cmdump}
N 1500 120 1460 120 {lab=cmdump}
N 1420 50 1420 90 {lab=cmy}

T {servo_off inverter} 1600 -660 0 0 0.35 0.35 {}
C {devices/ipin.sym} 1600 -450 0 0 {name=p8 lab=servo_off}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=MPoff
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=MNoff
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
T {minimum logic, drives the park switches} 1640 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1780 -450 0 1 {name=l88 lab=servo_on}
N 1600 -450 1640 -450 {lab=servo_off}
N 1640 -450 1640 -500 {lab=servo_off}
N 1640 -500 1680 -500 {lab=servo_off}
N 1640 -450 1640 -400 {lab=servo_off}
N 1640 -400 1680 -400 {lab=servo_off}
N 1720 -470 1720 -450 {lab=servo_on}
N 1720 -450 1720 -430 {lab=servo_on}
N 1720 -450 1780 -450 {lab=servo_on}


T {Integrating capacitors, 48 units of 1.53 pF per side} -1240 340 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1120 0 0 0 {name=Cintp[47:0] model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1080 100 0 0 {name=Cintn[47:0] model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
T {top plate on the input} -1060 -10 0 0 0.2 0.2 {}
T {matches Cintp} -1020 90 0 0 0.2 0.2 {}
C {devices/opin.sym} 760 250 0 0 {name=p3 lab=intp}
C {devices/opin.sym} 1160 300 0 0 {name=p4 lab=intn}
N -1120 -520 -1120 -250 {lab=ina}
N -1120 -250 -1120 -30 {lab=ina}
N -1080 -480 -1080 -250 {lab=inb}
N -1080 -250 -1080 70 {lab=inb}
N -1120 30 -1120 250 {lab=intp}
N -1120 250 760 250 {lab=intp}
N -1080 130 -1080 300 {lab=intn}
N -1080 300 -860 300 {lab=intn}
N -860 300 1160 300 {lab=intn}

C {devices/lab_wire.sym} -740 -520 0 0 {name=w1 sig_type=std_logic lab=gp}
C {devices/lab_wire.sym} -760 -560 0 0 {name=w2 sig_type=std_logic lab=gn}
C {devices/lab_wire.sym} -640 -420 0 0 {name=w3 sig_type=std_logic lab=da}
C {devices/lab_wire.sym} -520 -380 0 0 {name=w4 sig_type=std_logic lab=db}
C {devices/lab_wire.sym} -160 -780 0 0 {name=w5 sig_type=std_logic lab=pla}
C {devices/lab_wire.sym} -280 -740 0 0 {name=w6 sig_type=std_logic lab=plb}
C {devices/lab_wire.sym} 360 -780 0 0 {name=w7 sig_type=std_logic lab=pcn}
C {devices/lab_wire.sym} 180 -740 0 0 {name=w8 sig_type=std_logic lab=pcp}
C {devices/lab_wire.sym} 180 -600 0 0 {name=w9 sig_type=std_logic lab=s1p}
C {devices/lab_wire.sym} 360 -620 0 0 {name=w10 sig_type=std_logic lab=s1n}
C {devices/lab_wire.sym} 360 -420 0 0 {name=w11 sig_type=std_logic lab=ncn}
C {devices/lab_wire.sym} 180 -380 0 0 {name=w12 sig_type=std_logic lab=ncp}
C {devices/lab_wire.sym} 460 -800 0 0 {name=w13 sig_type=std_logic lab=zp}
C {devices/lab_wire.sym} 860 -800 0 0 {name=w14 sig_type=std_logic lab=zn}
C {devices/lab_wire.sym} 620 -760 0 0 {name=w15 sig_type=std_logic lab=ao_p}
C {devices/lab_wire.sym} 1020 -760 0 0 {name=w16 sig_type=std_logic lab=ao_n}
C {devices/lab_wire.sym} 960 -250 0 0 {name=w17 sig_type=std_logic lab=cm}
C {devices/lab_wire.sym} 1320 50 0 0 {name=w18 sig_type=std_logic lab=cmx}
C {devices/lab_wire.sym} 1420 50 0 0 {name=w19 sig_type=std_logic lab=cmy}
C {devices/lab_wire.sym} 1420 -40 0 0 {name=w20 sig_type=std_logic lab=cmdump}


T {NMOS cascode bias} -1720 -1000 0 0 0.35 0.35 {}
T {vbnc sits one cascode Vgs above a fixed share of an output-device Vgs,
so the cascodes follow the second stage's input over temperature} -1720 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1700 -900 0 0 {name=MPdiv
L=2
W=60
nf=8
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
C {sky130_fd_pr/nfet_01v8.sym} -1700 -560 0 0 {name=MNoutrep
L=1
W=9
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
C {sky130_fd_pr/res_high_po.sym} -1580 -770 0 0 {name=Rdivt
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1580 -650 0 0 {name=Rdivb
W=0.35
L=72
model=res_high_po
spiceprefix=X
mult=1}
T {10 uA} -1760 -960 0 0 0.2 0.2 {}
T {output-device replica at its current density} -1780 -500 0 0 0.2 0.2 {}
T {divider, about half of vbnd} -1560 -690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1680 -930 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -1680 -900 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} -1720 -900 0 0 {name=l103 lab=ib}
C {devices/lab_pin.sym} -1720 -560 0 0 {name=l104 lab=vbnd}
C {devices/lab_pin.sym} -1680 -560 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} -1680 -530 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} -1600 -770 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} -1600 -650 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} -1580 -620 0 1 {name=l109 lab=vss}
C {devices/lab_wire.sym} -1680 -800 0 0 {name=w101 sig_type=std_logic lab=vbnd}
C {devices/lab_wire.sym} -1580 -710 0 0 {name=w102 sig_type=std_logic lab=vbnx}
N -1680 -870 -1680 -800 {lab=vbnd}
N -1680 -800 -1680 -590 {lab=vbnd}
N -1680 -800 -1580 -800 {lab=vbnd}
N -1580 -740 -1580 -710 {lab=vbnx}
N -1580 -710 -1580 -680 {lab=vbnx}

C {sky130_fd_pr/pfet_01v8.sym} -1500 -900 0 0 {name=MPcasrep
L=2
W=7.5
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
C {sky130_fd_pr/nfet_01v8.sym} -1500 -800 0 0 {name=MNcasrep
L=2
W=16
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
C {sky130_fd_pr/nfet_01v8.sym} -1400 -700 0 0 {name=MNcasdec
L=10
W=20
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
T {2.5 uA} -1460 -960 0 0 0.2 0.2 {}
T {cascode replica at the cascodes' density} -1470 -760 0 0 0.2 0.2 {}
T {gate capacitance, holds vbnc} -1440 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1480 -930 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} -1480 -900 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} -1520 -900 0 0 {name=l112 lab=ib}
C {devices/lab_pin.sym} -1480 -800 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} -1480 -850 0 1 {name=l114 lab=vbnc}
C {devices/lab_pin.sym} -1380 -730 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} -1420 -700 0 0 {name=l116 lab=vbnc}
C {devices/lab_pin.sym} -1380 -700 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} -1380 -670 0 1 {name=l118 lab=vss}
N -1480 -870 -1480 -850 {lab=vbnc}
N -1480 -850 -1480 -830 {lab=vbnc}
N -1480 -850 -1540 -850 {lab=vbnc}
N -1540 -850 -1540 -800 {lab=vbnc}
N -1540 -800 -1520 -800 {lab=vbnc}
N -1480 -770 -1480 -710 {lab=vbnx}
N -1480 -710 -1580 -710 {lab=vbnx}

T {Park switches} -1600 -330 0 0 0.35 0.35 {}
T {servo_off = 1 shorts each Cint through a T-switch, so the amplifier sits in unity feedback at vref.
While the servo runs the clamp holds the T's middle at vref, so the long inner switch sees almost
no voltage and leaks almost nothing into ina or inb, whose current reaches the output through Rs.} -1600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -150 0 0 {name=MNparkip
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
C {sky130_fd_pr/pfet_01v8.sym} -1320 -150 0 1 {name=MPparkip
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1400 150 0 0 {name=MNparkop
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
C {sky130_fd_pr/pfet_01v8.sym} -1320 150 0 1 {name=MPparkop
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1560 0 0 0 {name=MNclampp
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
C {sky130_fd_pr/pfet_01v8.sym} -1480 0 0 1 {name=MPclampp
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
T {inner, long for low leakage} -1300 -190 0 0 0.2 0.2 {}
T {outer} -1300 110 0 0 0.2 0.2 {}
T {clamp} -1640 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1420 -150 0 0 {name=l120 lab=servo_off}
C {devices/lab_pin.sym} -1380 -150 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} -1340 -150 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} -1300 -150 0 1 {name=l123 lab=servo_on}
C {devices/lab_pin.sym} -1420 150 0 0 {name=l124 lab=servo_off}
C {devices/lab_pin.sym} -1380 150 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} -1340 150 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} -1300 150 0 1 {name=l127 lab=servo_on}
C {devices/lab_pin.sym} -1580 0 0 0 {name=l128 lab=servo_on}
C {devices/lab_pin.sym} -1540 0 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} -1500 0 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} -1460 0 0 1 {name=l131 lab=servo_off}
C {devices/lab_pin.sym} -1520 70 0 0 {name=l132 lab=vref}
C {devices/lab_wire.sym} -1360 0 0 0 {name=w103 sig_type=std_logic lab=parkp}
N -1380 -180 -1380 -200 {lab=ina}
N -1380 -200 -1360 -200 {lab=ina}
N -1360 -200 -1340 -200 {lab=ina}
N -1340 -200 -1340 -180 {lab=ina}
N -1360 -200 -1360 -250 {lab=ina}
N -1360 -250 -1120 -250 {lab=ina}
N -1380 -120 -1380 -100 {lab=parkp}
N -1380 -100 -1360 -100 {lab=parkp}
N -1360 -100 -1340 -100 {lab=parkp}
N -1340 -100 -1340 -120 {lab=parkp}
N -1360 -100 -1360 0 {lab=parkp}
N -1360 0 -1360 100 {lab=parkp}
N -1380 120 -1380 100 {lab=parkp}
N -1380 100 -1360 100 {lab=parkp}
N -1360 100 -1340 100 {lab=parkp}
N -1340 100 -1340 120 {lab=parkp}
N -1380 180 -1380 200 {lab=intp}
N -1380 200 -1360 200 {lab=intp}
N -1360 200 -1340 200 {lab=intp}
N -1340 200 -1340 180 {lab=intp}
N -1360 200 -1360 250 {lab=intp}
N -1360 250 -1120 250 {lab=intp}
N -1360 0 -1440 0 {lab=parkp}
N -1440 0 -1440 -70 {lab=parkp}
N -1440 -70 -1520 -70 {lab=parkp}
N -1540 -30 -1540 -50 {lab=parkp}
N -1540 -50 -1520 -50 {lab=parkp}
N -1520 -50 -1500 -50 {lab=parkp}
N -1500 -50 -1500 -30 {lab=parkp}
N -1520 -50 -1520 -70 {lab=parkp}
N -1540 30 -1540 50 {lab=vref}
N -1540 50 -1520 50 {lab=vref}
N -1520 50 -1500 50 {lab=vref}
N -1500 50 -1500 30 {lab=vref}
N -1520 50 -1520 70 {lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} -900 -150 0 0 {name=MNparkin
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
C {sky130_fd_pr/pfet_01v8.sym} -820 -150 0 1 {name=MPparkin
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -900 150 0 0 {name=MNparkon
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
C {sky130_fd_pr/pfet_01v8.sym} -820 150 0 1 {name=MPparkon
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -760 0 0 0 {name=MNclampn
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
C {sky130_fd_pr/pfet_01v8.sym} -680 0 0 1 {name=MPclampn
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
T {matches the p side} -800 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -920 -150 0 0 {name=l140 lab=servo_off}
C {devices/lab_pin.sym} -880 -150 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} -840 -150 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} -800 -150 0 1 {name=l143 lab=servo_on}
C {devices/lab_pin.sym} -920 150 0 0 {name=l144 lab=servo_off}
C {devices/lab_pin.sym} -880 150 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} -840 150 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} -800 150 0 1 {name=l147 lab=servo_on}
C {devices/lab_pin.sym} -780 0 0 0 {name=l148 lab=servo_on}
C {devices/lab_pin.sym} -740 0 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} -700 0 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} -660 0 0 1 {name=l151 lab=servo_off}
C {devices/lab_pin.sym} -720 70 0 0 {name=l152 lab=vref}
C {devices/lab_wire.sym} -860 0 0 0 {name=w104 sig_type=std_logic lab=parkn}
N -880 -180 -880 -200 {lab=inb}
N -880 -200 -860 -200 {lab=inb}
N -860 -200 -840 -200 {lab=inb}
N -840 -200 -840 -180 {lab=inb}
N -860 -200 -860 -250 {lab=inb}
N -860 -250 -1080 -250 {lab=inb}
N -880 -120 -880 -100 {lab=parkn}
N -880 -100 -860 -100 {lab=parkn}
N -860 -100 -840 -100 {lab=parkn}
N -840 -100 -840 -120 {lab=parkn}
N -860 -100 -860 0 {lab=parkn}
N -860 0 -860 100 {lab=parkn}
N -880 120 -880 100 {lab=parkn}
N -880 100 -860 100 {lab=parkn}
N -860 100 -840 100 {lab=parkn}
N -840 100 -840 120 {lab=parkn}
N -880 180 -880 200 {lab=intn}
N -880 200 -860 200 {lab=intn}
N -860 200 -840 200 {lab=intn}
N -840 200 -840 180 {lab=intn}
N -860 200 -860 300 {lab=intn}
N -860 0 -800 0 {lab=parkn}
N -800 0 -800 -70 {lab=parkn}
N -800 -70 -720 -70 {lab=parkn}
N -740 -30 -740 -50 {lab=parkn}
N -740 -50 -720 -50 {lab=parkn}
N -720 -50 -700 -50 {lab=parkn}
N -700 -50 -700 -30 {lab=parkn}
N -720 -50 -720 -70 {lab=parkn}
N -740 30 -740 50 {lab=vref}
N -740 50 -720 50 {lab=vref}
N -720 50 -700 50 {lab=vref}
N -700 50 -700 30 {lab=vref}
N -720 50 -720 70 {lab=vref}
