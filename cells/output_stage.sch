v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
output_stage.sch  low-pass output stage A2
----------------------------------------------------------------} -300 -1520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -280 -1380 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -280 -1350 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -280 -1320 0 0 {name=p7 lab=vref}
C {devices/iopin.sym} -280 -1290 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -280 -1260 0 0 {name=p10 lab=vss}

T {Bias} -280 -1220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -1100 0 0 {name=Mbias
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {10 uA reference diode, W/L 40 for low vdsat} -160 -1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 -1130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -1100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 -1000 1 0 {name=p8 lab=ib}
N -200 -1070 -200 -1040 {lab=ib}
N -200 -1040 -200 -1000 {lab=ib}
N -200 -1040 -260 -1040 {lab=ib}
N -260 -1040 -260 -1100 {lab=ib}
N -260 -1100 -240 -1100 {lab=ib}

T {First stage, folded at the sinks} 600 -1220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -1100 0 0 {name=Mtail
W=80
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {20 uA tail, 2x ib, W/L 80 for low vdsat} 1150 -1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -1100 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1100 -1130 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -1100 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1100 -1030 0 0 {name=w1 sig_type=std_logic lab=tail}
N 1100 -1070 1100 -1000 {lab=tail}
N 880 -1000 1100 -1000 {lab=tail}
N 1100 -1000 1320 -1000 {lab=tail}
N 880 -1000 880 -930 {lab=tail}
N 1320 -1000 1320 -930 {lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -900 0 1 {name=Minp
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -900 0 0 {name=Minn
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {100 um2 for offset, 10 uA, low Vsg for the tail} 700 -980 0 0 0.2 0.2 {}
T {100 um2 for offset, 10 uA, low Vsg for the tail} 1360 -980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l7 sig_type=std_logic lab=tail}

C {sky130_fd_pr/nfet_01v8.sym} 860 -450 0 0 {name=Msinkp
W=31
L=4
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -450 0 1 {name=Msinkn
W=31
L=4
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {sink, 1.55x the diode: pair half plus top} 680 -390 0 0 0.2 0.2 {}
T {sink, 1.55x the diode: pair half plus top} 1260 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -450 0 0 {name=l8 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 880 -450 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -420 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -450 0 1 {name=l11 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l13 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -900 0 0 {name=Mtopp
W=10
L=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -650 0 0 {name=Mcasp
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -900 0 1 {name=Mtopn
W=10
L=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -650 0 1 {name=Mcasn
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {5 uA top source, low gm} 660 -850 0 0 0.2 0.2 {}
T {5 uA cascode, wide for a low Vgs} 660 -610 0 0 0.2 0.2 {}
T {5 uA top source, low gm} 1400 -850 0 0 0.2 0.2 {}
T {5 uA cascode, wide for a low Vgs} 1370 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -900 0 0 {name=l14 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 640 -930 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -650 0 0 {name=l17 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -900 0 1 {name=l19 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1560 -930 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 -900 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -650 0 1 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1560 -650 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 780 -560 0 0 {name=w2 sig_type=std_logic lab=fold_p}
C {devices/lab_wire.sym} 1420 -560 0 0 {name=w3 sig_type=std_logic lab=fold_n}
C {devices/lab_wire.sym} 560 -780 0 0 {name=w4 sig_type=std_logic lab=mid_p}
C {devices/lab_wire.sym} 1640 -780 0 0 {name=w5 sig_type=std_logic lab=mid_n}
N 880 -870 880 -560 {lab=fold_p}
N 880 -560 880 -480 {lab=fold_p}
N 640 -620 640 -560 {lab=fold_p}
N 640 -560 880 -560 {lab=fold_p}
N 1320 -870 1320 -560 {lab=fold_n}
N 1320 -560 1320 -480 {lab=fold_n}
N 1560 -620 1560 -560 {lab=fold_n}
N 1560 -560 1320 -560 {lab=fold_n}
N 640 -870 640 -780 {lab=mid_p}
N 640 -780 640 -680 {lab=mid_p}
N 390 -780 480 -780 {lab=mid_p}
N 480 -780 640 -780 {lab=mid_p}
N 480 -780 480 -450 {lab=mid_p}
N 480 -450 140 -450 {lab=mid_p}
N 1560 -870 1560 -780 {lab=mid_n}
N 1560 -780 1560 -680 {lab=mid_n}
N 1810 -780 1720 -780 {lab=mid_n}
N 1720 -780 1560 -780 {lab=mid_n}
N 1720 -780 1720 -450 {lab=mid_n}
N 1720 -450 2060 -450 {lab=mid_n}

T {Second stage and compensation} -100 -1010 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -900 0 1 {name=Msrcp
W=400
L=1
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -450 0 1 {name=Mdrvp
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -780 1 0 {name=Cmillerp model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 220 -780 1 0 {name=Rzerop
W=1.41
L=21.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_generic_m1.sym} 0 -700 1 0 {name=Rlinkp
W=1
L=1
model=res_generic_m1
mult=1}
T {100 uA into 10 pF load, 10x ib} -60 -850 0 0 0.2 0.2 {}
T {100 uA, gm near 1.2 mS} 40 -390 0 0 0.2 0.2 {}
T {2.3 pF MIM, crossover for 5 MHz current bandwidth} 340 -880 0 0 0.2 0.2 {}
T {5 kohm, zero near 10 MHz lifts both margins} 150 -830 0 0 0.2 0.2 {}
T {loop break link} -60 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -900 0 1 {name=l24 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 100 -930 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -900 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -450 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 100 -600 0 0 {name=w6 sig_type=std_logic lab=ao_p}
C {devices/lab_wire.sym} 290 -780 0 0 {name=w7 sig_type=std_logic lab=zero_p}
C {devices/opin.sym} -120 -700 2 0 {name=p5 lab=outp}
N 100 -870 100 -780 {lab=ao_p}
N 100 -780 100 -700 {lab=ao_p}
N 100 -700 100 -480 {lab=ao_p}
N 100 -780 190 -780 {lab=ao_p}
N 100 -700 30 -700 {lab=ao_p}
N 250 -780 330 -780 {lab=zero_p}
N -30 -700 -120 -700 {lab=outp}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -900 0 0 {name=Msrcn
W=400
L=1
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -450 0 0 {name=Mdrvn
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -780 3 1 {name=Cmillern model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1980 -780 3 1 {name=Rzeron
W=1.41
L=21.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_generic_m1.sym} 2200 -700 3 1 {name=Rlinkn
W=1
L=1
model=res_generic_m1
mult=1}
T {100 uA into 10 pF load, 10x ib} 2135 -850 0 0 0.2 0.2 {}
T {100 uA, gm near 1.2 mS} 2040 -390 0 0 0.2 0.2 {}
T {2.3 pF MIM, crossover for 5 MHz current bandwidth} 1720 -880 0 0 0.2 0.2 {}
T {5 kohm, zero near 10 MHz lifts both margins} 1810 -830 0 0 0.2 0.2 {}
T {loop break link} 2140 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 -900 0 0 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2100 -930 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -900 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 -420 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -800 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2100 -600 0 0 {name=w8 sig_type=std_logic lab=ao_n}
C {devices/lab_wire.sym} 1910 -780 0 0 {name=w9 sig_type=std_logic lab=zero_n}
C {devices/opin.sym} 2320 -700 0 0 {name=p6 lab=outn}
N 2100 -870 2100 -780 {lab=ao_n}
N 2100 -780 2100 -700 {lab=ao_n}
N 2100 -700 2100 -480 {lab=ao_n}
N 2100 -780 2010 -780 {lab=ao_n}
N 2100 -700 2170 -700 {lab=ao_n}
N 1950 -780 1870 -780 {lab=zero_n}
N 2230 -700 2320 -700 {lab=outn}

T {Input resistors and feedback} 1520 -400 0 0 0.35 0.35 {}
T {R2 comes from the input and R4 from the opposite output. R3 and C3 are in pole_zero.} 1520 -365 0 0 0.2 0.2 {}
C {devices/iopin.sym} 900 -150 2 0 {name=p3 lab=sump}
C {sky130_fd_pr/res_high_po.sym} 1500 -250 0 0 {name=R2p[9:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 -250 0 0 {name=R2xp
W=5.73
L=61.79
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 -250 0 0 {name=R4p[19:0]
W=0.35
L=137.86
model=res_high_po
spiceprefix=X
mult=1}
T {R2, 10 units of 1.82 kohm} 1420 -315 0 0 0.2 0.2 {}
T {R2x, 21.8 kohm of res_xhigh_po, 55 % of R2.\nIts negative coefficient holds the gain over temperature.\nOne wide unit: the body's voltage term turns its resistance\nnegative beyond 9 / (1.3 Efac) V, about 360 V at this size.} 1600 -400 0 0 0.2 0.2 {}
T {R4, 20 units of 138 kohm} 1770 -315 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -280 0 0 {name=l36 sig_type=std_logic lab=inp,r2_p[8:0]}
C {devices/lab_pin.sym} 1500 -220 0 0 {name=l37 sig_type=std_logic lab=r2_p[8:0],r2j_p}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l90 sig_type=std_logic lab=r2j_p}
C {devices/lab_pin.sym} 1680 -220 0 0 {name=l91 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1660 -250 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 -280 0 0 {name=l39 sig_type=std_logic lab=outn,r4_p[18:0]}
C {devices/lab_pin.sym} 1850 -220 0 0 {name=l40 sig_type=std_logic lab=r4_p[18:0],sump}
C {devices/lab_pin.sym} 1830 -250 0 0 {name=l41 sig_type=std_logic lab=vss}
N 920 -900 960 -900 {lab=sump}
N 960 -900 960 -280 {lab=sump}
N 960 -280 960 -150 {lab=sump}
N 960 -280 1020 -280 {lab=sump}
N 960 -150 900 -150 {lab=sump}

C {devices/iopin.sym} 1180 100 2 0 {name=p4 lab=sumn}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R2n[9:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 0 0 0 {name=R2xn
W=5.73
L=61.79
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1850 0 0 0 {name=R4n[19:0]
W=0.35
L=137.86
model=res_high_po
spiceprefix=X
mult=1}
T {matches the p side} 1420 -65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l46 sig_type=std_logic lab=inn,r2_n[8:0]}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l47 sig_type=std_logic lab=r2_n[8:0],r2j_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l93 sig_type=std_logic lab=r2j_n}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l94 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 -30 0 0 {name=l49 sig_type=std_logic lab=outp,r4_n[18:0]}
C {devices/lab_pin.sym} 1850 30 0 0 {name=l50 sig_type=std_logic lab=r4_n[18:0],sumn}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l51 sig_type=std_logic lab=vss}
N 1280 -900 1240 -900 {lab=sumn}
N 1240 -900 1240 -280 {lab=sumn}
N 1240 -280 1240 100 {lab=sumn}
N 1180 -280 1240 -280 {lab=sumn}
N 1240 100 1180 100 {lab=sumn}

T {Common-mode feedback} 2440 -1220 0 0 0.35 0.35 {}
T {The sinks mirror Mcmdiode, so the loop holds the output midpoint at vref.} 2440 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -1100 0 0 {name=Mcmtail
W=80
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {20 uA CMFB tail, 2x ib} 3250 -1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3160 -1100 0 0 {name=l56 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3200 -1130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 -1100 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3200 -1030 0 0 {name=w10 sig_type=std_logic lab=cm_tail}
N 3200 -1070 3200 -1000 {lab=cm_tail}
N 3100 -1000 3200 -1000 {lab=cm_tail}
N 3200 -1000 3300 -1000 {lab=cm_tail}
N 3100 -1000 3100 -930 {lab=cm_tail}
N 3300 -1000 3300 -930 {lab=cm_tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 -900 0 0 {name=Mcmsense
W=40
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 -900 0 1 {name=Mcmref
W=40
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {10 uA CM sense half} 3120 -850 0 0 0.2 0.2 {}
T {10 uA reference half} 3340 -850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3100 -900 0 1 {name=l59 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 3300 -900 0 0 {name=l60 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 3340 -900 0 1 {name=l61 sig_type=std_logic lab=vref}

C {sky130_fd_pr/nfet_01v8.sym} 3080 -450 0 0 {name=Mcmdiode
W=20
L=4
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -450 0 1 {name=Mcmdump
W=20
L=4
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {10 uA, sets the sinks} 3020 -390 0 0 0.2 0.2 {}
T {copy of the mirror diode, equal Vds} 3240 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3100 -450 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 -420 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3300 -450 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3300 -420 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3100 -700 0 0 {name=w11 sig_type=std_logic lab=cm_mirror}
C {devices/lab_wire.sym} 3300 -700 0 0 {name=w12 sig_type=std_logic lab=cm_dump}
N 3100 -870 3100 -560 {lab=cm_mirror}
N 3100 -560 3100 -480 {lab=cm_mirror}
N 3100 -560 3040 -560 {lab=cm_mirror}
N 3040 -560 3040 -450 {lab=cm_mirror}
N 3040 -450 3060 -450 {lab=cm_mirror}
N 3300 -870 3300 -560 {lab=cm_dump}
N 3300 -560 3300 -480 {lab=cm_dump}
N 3300 -560 3360 -560 {lab=cm_dump}
N 3360 -560 3360 -450 {lab=cm_dump}
N 3360 -450 3340 -450 {lab=cm_dump}

C {sky130_fd_pr/res_high_po.sym} 2500 -650 0 0 {name=Rsensep
W=0.69
L=211.6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -650 0 0 {name=Csensep model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2780 -650 0 0 {name=Rsensen
W=0.69
L=211.6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -650 0 0 {name=Csensen model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {100 kohm CM sense} 2440 -550 0 0 0.2 0.2 {}
T {0.5 pF, cancels the sense pole} 2440 -525 0 0 0.2 0.2 {}
T {100 kohm CM sense} 2720 -550 0 0 0.2 0.2 {}
T {0.5 pF, cancels the sense pole} 2720 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2480 -650 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 -650 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -720 0 0 {name=l68 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2780 -720 0 0 {name=l69 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 2710 -580 0 0 {name=w13 sig_type=std_logic lab=cm_sense}
N 2500 -680 2500 -720 {lab=outp}
N 2500 -720 2640 -720 {lab=outp}
N 2640 -720 2640 -680 {lab=outp}
N 2780 -680 2780 -720 {lab=outn}
N 2780 -720 2920 -720 {lab=outn}
N 2920 -720 2920 -680 {lab=outn}
N 2500 -620 2500 -580 {lab=cm_sense}
N 2500 -580 2640 -580 {lab=cm_sense}
N 2640 -620 2640 -580 {lab=cm_sense}
N 2640 -580 2780 -580 {lab=cm_sense}
N 2780 -620 2780 -580 {lab=cm_sense}
N 2780 -580 2920 -580 {lab=cm_sense}
N 2920 -620 2920 -580 {lab=cm_sense}
N 2920 -580 3000 -580 {lab=cm_sense}
N 3000 -580 3000 -900 {lab=cm_sense}
N 3000 -900 3060 -900 {lab=cm_sense}

T {Cascode bias} 3540 -1220 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3580 -900 0 0 {name=Mcnb
W=20
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 -650 0 1 {name=Mcnd
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -650 0 0 {name=Mtb
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 -900 0 0 {name=Mtd
W=10
L=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {5 uA, half of ib} 3620 -850 0 0 0.2 0.2 {}
T {cascode gate: sink Vdsat plus margin} 3480 -590 0 0 0.2 0.2 {}
T {copy of the cascode diode, 5 uA} 3800 -590 0 0 0.2 0.2 {}
T {5 uA top diode, W/L 1 for low gm} 3880 -850 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3560 -900 0 0 {name=l70 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3600 -930 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3600 -900 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3600 -650 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3600 -620 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 -650 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 -620 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3860 -930 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3860 -900 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3760 -650 0 0 {name=w14 sig_type=std_logic lab=vcn}
C {devices/lab_wire.sym} 3860 -750 0 0 {name=w15 sig_type=std_logic lab=vtop}
N 3600 -870 3600 -740 {lab=vcn}
N 3600 -740 3600 -680 {lab=vcn}
N 3640 -650 3700 -650 {lab=vcn}
N 3700 -650 3820 -650 {lab=vcn}
N 3700 -650 3700 -740 {lab=vcn}
N 3700 -740 3600 -740 {lab=vcn}
N 3820 -900 3800 -900 {lab=vtop}
N 3800 -900 3800 -800 {lab=vtop}
N 3800 -800 3860 -800 {lab=vtop}
N 3860 -870 3860 -800 {lab=vtop}
N 3860 -800 3860 -680 {lab=vtop}
C {sky130_fd_pr/diode.sym} 1020 -250 0 0 {name=Dantp
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/diode.sym} 1180 -250 0 0 {name=Dantn
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l121 sig_type=std_logic lab=vss}
T {Antenna diodes, 0.45 x 0.45 um.\nThe summing nodes reach the gates through long wires\nand otherwise have no junction.} 1030 -210 0 0 0.2 0.2 {}
N 1620 -280 1680 -280 {lab=r2j_p}
C {sky130_fd_pr/diode.sym} 1620 -250 0 0 {name=Djp
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l122 sig_type=std_logic lab=vss}
N 1620 -30 1680 -30 {lab=r2j_n}
C {sky130_fd_pr/diode.sym} 1620 0 0 0 {name=Djn
model=diode_pw2nd_05v5
area=0.2025
perim=1.8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l123 sig_type=std_logic lab=vss}
T {Djp and Djn hold both ends of R2x below the junctions' breakdown, near 12 V.\nThe kit's model turns R2x negative beyond about 360 V, and a\nsimulation that steps there stays there (AROS design failures, section 60).} 1420 80 0 0 0.2 0.2 {}
