v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
input_stage.sch  coil transimpedance stage A1
----------------------------------------------------------------} -300 -1420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -280 -1280 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -280 -1250 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -280 -1220 0 0 {name=p8 lab=vss}

T {Bias} -280 -1120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -1000 0 0 {name=Mbias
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
T {10 uA reference diode, W/L 40 for low vdsat} -160 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -200 -1030 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -1000 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 -900 1 0 {name=p6 lab=ib}
N -200 -970 -200 -940 {lab=ib}
N -200 -940 -200 -900 {lab=ib}
N -200 -940 -260 -940 {lab=ib}
N -260 -940 -260 -1000 {lab=ib}
N -260 -1000 -240 -1000 {lab=ib}

T {First stage} 880 -1120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -1000 0 0 {name=Mtail
W=240
L=1
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {60 uA tail, 6x ib, low vdsat for ss_cold} 1150 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 -1000 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1100 -1030 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -1000 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 1100 -930 0 0 {name=w1 sig_type=std_logic lab=tail}
N 1100 -970 1100 -900 {lab=tail}
N 880 -900 1100 -900 {lab=tail}
N 1100 -900 1320 -900 {lab=tail}
N 880 -900 880 -830 {lab=tail}
N 1320 -900 1320 -830 {lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -800 0 1 {name=Minp
W=150
L=2.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -800 0 0 {name=Minn
W=150
L=2.5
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
T {375 um2, 30 uA, gm well above the loads} 700 -880 0 0 0.2 0.2 {}
T {375 um2, 30 uA, gm well above the loads} 1360 -880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l7 sig_type=std_logic lab=tail}

C {sky130_fd_pr/nfet_01v8.sym} 860 -500 0 0 {name=Mloadp
W=23.25
L=8
nf=31
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -500 0 1 {name=Mloadn
W=23.25
L=8
nf=31
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {31 uA, long for low gm and flicker} 700 -440 0 0 0.2 0.2 {}
T {31 uA, long for low gm and flicker} 1320 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -500 0 0 {name=l8 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -470 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -500 0 1 {name=l11 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l13 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -800 0 0 {name=Mbleedp
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -800 0 1 {name=Mbleedn
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {1 uA, lifts mid nodes
with the pair off} 600 -740 0 0 0.2 0.2 {}
T {1 uA, lifts mid nodes
with the pair off} 1480 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -800 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 700 -830 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 -800 0 1 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1500 -830 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -800 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 790 -650 0 0 {name=w2 sig_type=std_logic lab=mid_p}
C {devices/lab_wire.sym} 1410 -650 0 0 {name=w3 sig_type=std_logic lab=mid_n}
N 880 -770 880 -650 {lab=mid_p}
N 880 -650 880 -530 {lab=mid_p}
N 700 -770 700 -650 {lab=mid_p}
N 470 -650 560 -650 {lab=mid_p}
N 560 -650 700 -650 {lab=mid_p}
N 700 -650 880 -650 {lab=mid_p}
N 560 -650 560 -500 {lab=mid_p}
N 560 -500 240 -500 {lab=mid_p}
N 1320 -770 1320 -650 {lab=mid_n}
N 1320 -650 1320 -530 {lab=mid_n}
N 1500 -770 1500 -650 {lab=mid_n}
N 1730 -650 1640 -650 {lab=mid_n}
N 1640 -650 1500 -650 {lab=mid_n}
N 1500 -650 1320 -650 {lab=mid_n}
N 1640 -650 1640 -500 {lab=mid_n}
N 1640 -500 1960 -500 {lab=mid_n}

T {Second stage and compensation} 40 -920 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -800 0 1 {name=Msrcp
W=320
L=1
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 -500 0 1 {name=Mdrvp
W=16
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -650 1 0 {name=Cmillerp model=cap_mim_m3_1 W=47.5 L=47.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 -650 1 0 {name=Rzerop
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_generic_m1.sym} 100 -600 1 0 {name=Rlinkp
W=1
L=1
model=res_generic_m1
mult=1}
T {80 uA, 8x ib} 280 -790 0 0 0.2 0.2 {}
T {80 uA, gm near 1 mS} 140 -440 0 0 0.2 0.2 {}
T {4.5 pF MIM keeps the 10 MHz UGF} 440 -750 0 0 0.2 0.2 {}
T {1.5 kohm, zero past 1/gm2} 250 -720 0 0 0.2 0.2 {}
T {loop break link} 40 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -800 0 1 {name=l20 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -800 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -500 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -670 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 200 -710 0 0 {name=w4 sig_type=std_logic lab=ao_p}
C {devices/lab_wire.sym} 370 -650 0 0 {name=w5 sig_type=std_logic lab=zero_p}
C {devices/opin.sym} -80 -600 2 0 {name=p3 lab=outp}
N 200 -770 200 -650 {lab=ao_p}
N 200 -650 200 -600 {lab=ao_p}
N 200 -600 200 -530 {lab=ao_p}
N 200 -650 270 -650 {lab=ao_p}
N 200 -600 130 -600 {lab=ao_p}
N 330 -650 410 -650 {lab=zero_p}
N 70 -600 -20 -600 {lab=outp}
N -20 -600 -80 -600 {lab=outp}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -800 0 0 {name=Msrcn
W=320
L=1
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -500 0 0 {name=Mdrvn
W=16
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -650 3 1 {name=Cmillern model=cap_mim_m3_1 W=47.5 L=47.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1900 -650 3 1 {name=Rzeron
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_generic_m1.sym} 2100 -600 3 1 {name=Rlinkn
W=1
L=1
model=res_generic_m1
mult=1}
T {80 uA, 8x ib} 1850 -790 0 0 0.2 0.2 {}
T {80 uA, gm near 1 mS} 1960 -440 0 0 0.2 0.2 {}
T {4.5 pF MIM keeps the 10 MHz UGF} 1620 -750 0 0 0.2 0.2 {}
T {1.5 kohm, zero past 1/gm2} 1810 -720 0 0 0.2 0.2 {}
T {loop break link} 2060 -640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1960 -800 0 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2000 -830 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 -500 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -470 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -670 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2000 -710 0 0 {name=w6 sig_type=std_logic lab=ao_n}
C {devices/lab_wire.sym} 1830 -650 0 0 {name=w7 sig_type=std_logic lab=zero_n}
C {devices/opin.sym} 2280 -600 0 0 {name=p4 lab=outn}
N 2000 -770 2000 -650 {lab=ao_n}
N 2000 -650 2000 -600 {lab=ao_n}
N 2000 -600 2000 -530 {lab=ao_n}
N 2000 -650 1930 -650 {lab=ao_n}
N 2000 -600 2070 -600 {lab=ao_n}
N 1870 -650 1790 -650 {lab=zero_n}
N 2130 -600 2220 -600 {lab=outn}
N 2220 -600 2280 -600 {lab=outn}

T {Summing nodes} 1010 -340 0 0 0.35 0.35 {}
T {R1 and C1 of both sides are in pole_zero} 1010 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} 900 -200 2 0 {name=p1 lab=inp}
N 920 -800 960 -800 {lab=inp}
N 960 -800 960 -200 {lab=inp}
N 960 -200 900 -200 {lab=inp}

C {devices/iopin.sym} 1300 0 0 0 {name=p2 lab=inn}
N 1280 -800 1240 -800 {lab=inn}
N 1240 -800 1240 0 {lab=inn}
N 1240 0 1300 0 {lab=inn}

T {Common-mode feedback} 2340 -1120 0 0 0.35 0.35 {}
T {The loads mirror Mcmdiode, so the loop holds the output midpoint at vref.} 2340 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 -1000 0 0 {name=Mcmtail
W=240
L=1
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
T {60 uA CMFB tail, 6x ib} 3150 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3060 -1000 0 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3100 -1030 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 -1000 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3100 -930 0 0 {name=w8 sig_type=std_logic lab=cm_tail}
N 3100 -970 3100 -900 {lab=cm_tail}
N 3000 -900 3100 -900 {lab=cm_tail}
N 3100 -900 3200 -900 {lab=cm_tail}
N 3000 -900 3000 -830 {lab=cm_tail}
N 3200 -900 3200 -830 {lab=cm_tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 -800 0 0 {name=Mcmsense
W=14
L=0.6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3220 -800 0 1 {name=Mcmref
W=14
L=0.6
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
T {30 uA CM sense half, small gate
for little lag, tail room as A1's} 3020 -750 0 0 0.2 0.2 {}
T {30 uA reference half} 3240 -750 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -800 0 1 {name=l41 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 3200 -800 0 0 {name=l42 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 3240 -800 0 1 {name=l43 sig_type=std_logic lab=vref}

C {sky130_fd_pr/nfet_01v8.sym} 2980 -500 0 0 {name=Mcmdiode
W=22.5
L=8
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 -500 0 1 {name=Mcmdump
W=22.5
L=8
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
T {30 uA, 30/31 of a load, L 8 keeps its pole out} 2920 -440 0 0 0.2 0.2 {}
T {copy of the mirror diode, equal Vds} 3140 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 -500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 -470 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 -500 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 -470 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3000 -680 0 0 {name=w9 sig_type=std_logic lab=cm_mirror}
C {devices/lab_wire.sym} 3200 -680 0 0 {name=w10 sig_type=std_logic lab=cm_dump}
N 3000 -770 3000 -600 {lab=cm_mirror}
N 3000 -600 3000 -530 {lab=cm_mirror}
N 3000 -600 2940 -600 {lab=cm_mirror}
N 2940 -600 2940 -500 {lab=cm_mirror}
N 2940 -500 2960 -500 {lab=cm_mirror}
N 3200 -770 3200 -600 {lab=cm_dump}
N 3200 -600 3200 -530 {lab=cm_dump}
N 3200 -600 3260 -600 {lab=cm_dump}
N 3260 -600 3260 -500 {lab=cm_dump}
N 3260 -500 3240 -500 {lab=cm_dump}

C {sky130_fd_pr/res_high_po.sym} 2400 -650 0 0 {name=Rsensep
W=0.69
L=211.6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -650 0 0 {name=Csensep model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2680 -650 0 0 {name=Rsensen
W=0.69
L=211.6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -650 0 0 {name=Csensen model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {100 kohm CM sense} 2340 -550 0 0 0.2 0.2 {}
T {0.5 pF, cancels the sense pole} 2340 -525 0 0 0.2 0.2 {}
T {100 kohm CM sense} 2620 -550 0 0 0.2 0.2 {}
T {0.5 pF, cancels the sense pole} 2620 -525 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2660 -650 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 -720 0 0 {name=l50 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2680 -720 0 0 {name=l51 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 2610 -580 0 0 {name=w11 sig_type=std_logic lab=cm_sense}
N 2400 -680 2400 -720 {lab=outp}
N 2400 -720 2540 -720 {lab=outp}
N 2540 -720 2540 -680 {lab=outp}
N 2680 -680 2680 -720 {lab=outn}
N 2680 -720 2820 -720 {lab=outn}
N 2820 -720 2820 -680 {lab=outn}
N 2400 -620 2400 -580 {lab=cm_sense}
N 2400 -580 2540 -580 {lab=cm_sense}
N 2540 -620 2540 -580 {lab=cm_sense}
N 2540 -580 2680 -580 {lab=cm_sense}
N 2680 -620 2680 -580 {lab=cm_sense}
N 2680 -580 2820 -580 {lab=cm_sense}
N 2820 -620 2820 -580 {lab=cm_sense}
N 2820 -580 2900 -580 {lab=cm_sense}
N 2900 -580 2900 -800 {lab=cm_sense}
N 2900 -800 2960 -800 {lab=cm_sense}
