v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
input_stage.sch  coil transimpedance stage A1
----------------------------------------------------------------} -40 -1300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -1100 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -300 -1060 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -1020 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -980 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -940 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -300 -900 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -300 -860 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -820 0 0 {name=p8 lab=vss}
T {Bias and tail} -40 -1200 0 0 0.35 0.35 {}
L 4 -40 -1175 168 -1175 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1100 0 0 {name=Mbias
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
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l11 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l12 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {10 uA reference diode} -20 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1100 0 0 {name=Mtail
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
C {devices/lab_pin.sym} 420 -1070 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 -1130 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -1100 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {20 uA tail, 2x ib} 380 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1100 0 0 {name=Mcmtail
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
C {devices/lab_pin.sym} 820 -1070 0 1 {name=l23 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l24 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 -1130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -1100 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {20 uA CMFB tail, 2x ib} 780 -1055 0 0 0.2 0.2 {}
T {First stage} -40 -960 0 0 0.35 0.35 {}
L 4 -40 -935 136 -935 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -860 0 0 {name=Minp
W=40
L=2.5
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
C {devices/lab_pin.sym} 20 -830 0 1 {name=l31 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} -20 -860 0 0 {name=l32 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -860 0 1 {name=l34 sig_type=std_logic lab=tail}
T {100 um2 for offset, 10 uA} -20 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -860 0 0 {name=Minn
W=40
L=2.5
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
C {devices/lab_pin.sym} 420 -830 0 1 {name=l37 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 380 -860 0 0 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -890 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -860 0 1 {name=l40 sig_type=std_logic lab=tail}
T {100 um2 for offset, 10 uA} 380 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=Mloadn
W=16.5
L=4
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l43 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l44 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l46 sig_type=std_logic lab=vss}
T {11 uA, W/L 4 keeps cm_mirror low} -20 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=Mloadp
W=16.5
L=4
nf=11
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l49 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l50 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l52 sig_type=std_logic lab=vss}
T {11 uA, W/L 4 keeps cm_mirror low} 380 -655 0 0 0.2 0.2 {}
T {Common-mode feedback and start-up bleed} 760 -960 0 0 0.35 0.35 {}
L 4 760 -935 1384 -935 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -860 0 0 {name=Mcmsense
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
C {devices/lab_pin.sym} 820 -830 0 1 {name=l57 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 780 -860 0 0 {name=l58 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 820 -890 0 1 {name=l59 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 820 -860 0 1 {name=l60 sig_type=std_logic lab=cm_tail}
T {10 uA CM sense half} 780 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -860 0 0 {name=Mcmref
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
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l63 sig_type=std_logic lab=cm_dump}
C {devices/lab_pin.sym} 1180 -860 0 0 {name=l64 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 -890 0 1 {name=l65 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 1220 -860 0 1 {name=l66 sig_type=std_logic lab=cm_tail}
T {10 uA reference half} 1180 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -860 0 0 {name=Mbleedp
W=8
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
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l69 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1580 -860 0 0 {name=l70 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 -890 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -860 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {1 uA, lifts mid nodes with the pair off} 1580 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -860 0 0 {name=Mbleedn
W=8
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
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l75 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1980 -860 0 0 {name=l76 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 -890 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -860 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {1 uA, lifts mid nodes with the pair off} 1980 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=Mcmdiode
W=15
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
C {devices/lab_pin.sym} 820 -730 0 1 {name=l81 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l82 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l84 sig_type=std_logic lab=vss}
T {10 uA, 10/11 of a load} 780 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=Mcmdump
W=15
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
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l87 sig_type=std_logic lab=cm_dump}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l88 sig_type=std_logic lab=cm_dump}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l90 sig_type=std_logic lab=vss}
T {copy of the mirror diode, equal Vds} 1180 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -680 0 0 {name=Rsensep
W=0.69
L=211.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -710 0 1 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1600 -650 0 1 {name=l94 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 1580 -680 0 0 {name=l95 sig_type=std_logic lab=vss}
T {100 kohm CM sense} 1580 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -680 0 0 {name=Rsensen
W=0.69
L=211.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -710 0 1 {name=l98 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2000 -650 0 1 {name=l99 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 1980 -680 0 0 {name=l100 sig_type=std_logic lab=vss}
T {100 kohm CM sense} 1980 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -680 0 0 {name=Csensep model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -710 0 1 {name=l103 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2400 -650 0 1 {name=l104 sig_type=std_logic lab=cm_sense}
T {0.5 pF, cancels the sense pole} 2380 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -680 0 0 {name=Csensen model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -710 0 1 {name=l107 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2800 -650 0 1 {name=l108 sig_type=std_logic lab=cm_sense}
T {0.5 pF, cancels the sense pole} 2780 -635 0 0 0.2 0.2 {}
T {Second stage and compensation} -40 -560 0 0 0.35 0.35 {}
L 4 -40 -535 424 -535 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -460 0 0 {name=Msrcp
W=160
L=1
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l113 sig_type=std_logic lab=ao_p}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l114 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {80 uA, 8x ib} -20 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -460 0 0 {name=Msrcn
W=160
L=1
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l119 sig_type=std_logic lab=ao_n}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l120 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {80 uA, 8x ib} 380 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mdrvp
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l125 sig_type=std_logic lab=ao_p}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l126 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {80 uA, gm near 1 mS} -20 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=Mdrvn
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l131 sig_type=std_logic lab=ao_n}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l132 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l134 sig_type=std_logic lab=vss}
T {80 uA, gm near 1 mS} 380 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -440 0 0 {name=Cmillerp model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l137 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 800 -410 0 1 {name=l138 sig_type=std_logic lab=zero_p}
T {1.4 pF MIM for 10 MHz UGF} 780 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -440 0 0 {name=Cmillern model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l141 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1200 -410 0 1 {name=l142 sig_type=std_logic lab=zero_n}
T {1.4 pF MIM for 10 MHz UGF} 1180 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=Rzerop
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l145 sig_type=std_logic lab=zero_p}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l146 sig_type=std_logic lab=ao_p}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l147 sig_type=std_logic lab=vss}
T {1.5 kohm, zero past 1/gm2} 780 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=Rzeron
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l150 sig_type=std_logic lab=zero_n}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l151 sig_type=std_logic lab=ao_n}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l152 sig_type=std_logic lab=vss}
T {1.5 kohm, zero past 1/gm2} 1180 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1600 -440 0 0 {name=Rlinkp
W=1
L=1
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 1600 -470 0 1 {name=l155 sig_type=std_logic lab=ao_p}
C {devices/lab_pin.sym} 1600 -410 0 1 {name=l156 sig_type=std_logic lab=outp}
T {loop break link} 1580 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 2000 -440 0 0 {name=Rlinkn
W=1
L=1
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 2000 -470 0 1 {name=l159 sig_type=std_logic lab=ao_n}
C {devices/lab_pin.sym} 2000 -410 0 1 {name=l160 sig_type=std_logic lab=outn}
T {loop break link} 1980 -395 0 0 0.2 0.2 {}
T {Feedback R1 and C1} -40 -80 0 0 0.35 0.35 {}
L 4 -40 -55 248 -55 {}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=Rr1p1
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 10 0 1 {name=l165 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 70 0 1 {name=l166 sig_type=std_logic lab=r1_p_1}
C {devices/lab_pin.sym} -20 40 0 0 {name=l167 sig_type=std_logic lab=vss}
T {R1, 22 units of 1.82 kohm} -20 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 40 0 0 {name=Rr1p2
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 10 0 1 {name=l170 sig_type=std_logic lab=r1_p_1}
C {devices/lab_pin.sym} 120 70 0 1 {name=l171 sig_type=std_logic lab=r1_p_2}
C {devices/lab_pin.sym} 100 40 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 40 0 0 {name=Rr1p3
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 10 0 1 {name=l174 sig_type=std_logic lab=r1_p_2}
C {devices/lab_pin.sym} 240 70 0 1 {name=l175 sig_type=std_logic lab=r1_p_3}
C {devices/lab_pin.sym} 220 40 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 40 0 0 {name=Rr1p4
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 10 0 1 {name=l178 sig_type=std_logic lab=r1_p_3}
C {devices/lab_pin.sym} 360 70 0 1 {name=l179 sig_type=std_logic lab=r1_p_4}
C {devices/lab_pin.sym} 340 40 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 40 0 0 {name=Rr1p5
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 10 0 1 {name=l182 sig_type=std_logic lab=r1_p_4}
C {devices/lab_pin.sym} 480 70 0 1 {name=l183 sig_type=std_logic lab=r1_p_5}
C {devices/lab_pin.sym} 460 40 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 40 0 0 {name=Rr1p6
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 10 0 1 {name=l186 sig_type=std_logic lab=r1_p_5}
C {devices/lab_pin.sym} 600 70 0 1 {name=l187 sig_type=std_logic lab=r1_p_6}
C {devices/lab_pin.sym} 580 40 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 40 0 0 {name=Rr1p7
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 10 0 1 {name=l190 sig_type=std_logic lab=r1_p_6}
C {devices/lab_pin.sym} 720 70 0 1 {name=l191 sig_type=std_logic lab=r1_p_7}
C {devices/lab_pin.sym} 700 40 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 40 0 0 {name=Rr1p8
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 10 0 1 {name=l194 sig_type=std_logic lab=r1_p_7}
C {devices/lab_pin.sym} 840 70 0 1 {name=l195 sig_type=std_logic lab=r1_p_8}
C {devices/lab_pin.sym} 820 40 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 40 0 0 {name=Rr1p9
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 10 0 1 {name=l198 sig_type=std_logic lab=r1_p_8}
C {devices/lab_pin.sym} 960 70 0 1 {name=l199 sig_type=std_logic lab=r1_p_9}
C {devices/lab_pin.sym} 940 40 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 40 0 0 {name=Rr1p10
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 10 0 1 {name=l202 sig_type=std_logic lab=r1_p_9}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l203 sig_type=std_logic lab=r1_p_10}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 40 0 0 {name=Rr1p11
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 10 0 1 {name=l206 sig_type=std_logic lab=r1_p_10}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l207 sig_type=std_logic lab=r1_p_11}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 40 0 0 {name=Rr1p12
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 10 0 1 {name=l210 sig_type=std_logic lab=r1_p_11}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l211 sig_type=std_logic lab=r1_p_12}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 40 0 0 {name=Rr1p13
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 10 0 1 {name=l214 sig_type=std_logic lab=r1_p_12}
C {devices/lab_pin.sym} 1440 70 0 1 {name=l215 sig_type=std_logic lab=r1_p_13}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 40 0 0 {name=Rr1p14
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 10 0 1 {name=l218 sig_type=std_logic lab=r1_p_13}
C {devices/lab_pin.sym} 1560 70 0 1 {name=l219 sig_type=std_logic lab=r1_p_14}
C {devices/lab_pin.sym} 1540 40 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 40 0 0 {name=Rr1p15
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 10 0 1 {name=l222 sig_type=std_logic lab=r1_p_14}
C {devices/lab_pin.sym} 1680 70 0 1 {name=l223 sig_type=std_logic lab=r1_p_15}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 40 0 0 {name=Rr1p16
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 10 0 1 {name=l226 sig_type=std_logic lab=r1_p_15}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l227 sig_type=std_logic lab=r1_p_16}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 40 0 0 {name=Rr1p17
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 10 0 1 {name=l230 sig_type=std_logic lab=r1_p_16}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l231 sig_type=std_logic lab=r1_p_17}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 40 0 0 {name=Rr1p18
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2040 10 0 1 {name=l234 sig_type=std_logic lab=r1_p_17}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l235 sig_type=std_logic lab=r1_p_18}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 40 0 0 {name=Rr1p19
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 10 0 1 {name=l238 sig_type=std_logic lab=r1_p_18}
C {devices/lab_pin.sym} 2160 70 0 1 {name=l239 sig_type=std_logic lab=r1_p_19}
C {devices/lab_pin.sym} 2140 40 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 40 0 0 {name=Rr1p20
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2280 10 0 1 {name=l242 sig_type=std_logic lab=r1_p_19}
C {devices/lab_pin.sym} 2280 70 0 1 {name=l243 sig_type=std_logic lab=r1_p_20}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 40 0 0 {name=Rr1p21
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 10 0 1 {name=l246 sig_type=std_logic lab=r1_p_20}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l247 sig_type=std_logic lab=r1_p_21}
C {devices/lab_pin.sym} 2380 40 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 40 0 0 {name=Rr1p22
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 10 0 1 {name=l250 sig_type=std_logic lab=r1_p_21}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l251 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2500 40 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rr1n1
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l254 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l255 sig_type=std_logic lab=r1_n_1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 200 0 0 {name=Rr1n2
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 170 0 1 {name=l258 sig_type=std_logic lab=r1_n_1}
C {devices/lab_pin.sym} 120 230 0 1 {name=l259 sig_type=std_logic lab=r1_n_2}
C {devices/lab_pin.sym} 100 200 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 200 0 0 {name=Rr1n3
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 170 0 1 {name=l262 sig_type=std_logic lab=r1_n_2}
C {devices/lab_pin.sym} 240 230 0 1 {name=l263 sig_type=std_logic lab=r1_n_3}
C {devices/lab_pin.sym} 220 200 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 200 0 0 {name=Rr1n4
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 170 0 1 {name=l266 sig_type=std_logic lab=r1_n_3}
C {devices/lab_pin.sym} 360 230 0 1 {name=l267 sig_type=std_logic lab=r1_n_4}
C {devices/lab_pin.sym} 340 200 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 200 0 0 {name=Rr1n5
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 170 0 1 {name=l270 sig_type=std_logic lab=r1_n_4}
C {devices/lab_pin.sym} 480 230 0 1 {name=l271 sig_type=std_logic lab=r1_n_5}
C {devices/lab_pin.sym} 460 200 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=Rr1n6
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l274 sig_type=std_logic lab=r1_n_5}
C {devices/lab_pin.sym} 600 230 0 1 {name=l275 sig_type=std_logic lab=r1_n_6}
C {devices/lab_pin.sym} 580 200 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=Rr1n7
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l278 sig_type=std_logic lab=r1_n_6}
C {devices/lab_pin.sym} 720 230 0 1 {name=l279 sig_type=std_logic lab=r1_n_7}
C {devices/lab_pin.sym} 700 200 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 200 0 0 {name=Rr1n8
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 170 0 1 {name=l282 sig_type=std_logic lab=r1_n_7}
C {devices/lab_pin.sym} 840 230 0 1 {name=l283 sig_type=std_logic lab=r1_n_8}
C {devices/lab_pin.sym} 820 200 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=Rr1n9
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 170 0 1 {name=l286 sig_type=std_logic lab=r1_n_8}
C {devices/lab_pin.sym} 960 230 0 1 {name=l287 sig_type=std_logic lab=r1_n_9}
C {devices/lab_pin.sym} 940 200 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 200 0 0 {name=Rr1n10
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l290 sig_type=std_logic lab=r1_n_9}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l291 sig_type=std_logic lab=r1_n_10}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=Rr1n11
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l294 sig_type=std_logic lab=r1_n_10}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l295 sig_type=std_logic lab=r1_n_11}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 200 0 0 {name=Rr1n12
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l298 sig_type=std_logic lab=r1_n_11}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l299 sig_type=std_logic lab=r1_n_12}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 200 0 0 {name=Rr1n13
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l302 sig_type=std_logic lab=r1_n_12}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l303 sig_type=std_logic lab=r1_n_13}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 200 0 0 {name=Rr1n14
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 170 0 1 {name=l306 sig_type=std_logic lab=r1_n_13}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l307 sig_type=std_logic lab=r1_n_14}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 200 0 0 {name=Rr1n15
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l310 sig_type=std_logic lab=r1_n_14}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l311 sig_type=std_logic lab=r1_n_15}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=Rr1n16
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l314 sig_type=std_logic lab=r1_n_15}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l315 sig_type=std_logic lab=r1_n_16}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 200 0 0 {name=Rr1n17
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l318 sig_type=std_logic lab=r1_n_16}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l319 sig_type=std_logic lab=r1_n_17}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 200 0 0 {name=Rr1n18
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l322 sig_type=std_logic lab=r1_n_17}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l323 sig_type=std_logic lab=r1_n_18}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 200 0 0 {name=Rr1n19
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 170 0 1 {name=l326 sig_type=std_logic lab=r1_n_18}
C {devices/lab_pin.sym} 2160 230 0 1 {name=l327 sig_type=std_logic lab=r1_n_19}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2280 200 0 0 {name=Rr1n20
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2280 170 0 1 {name=l330 sig_type=std_logic lab=r1_n_19}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l331 sig_type=std_logic lab=r1_n_20}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=Rr1n21
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l334 sig_type=std_logic lab=r1_n_20}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l335 sig_type=std_logic lab=r1_n_21}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2520 200 0 0 {name=Rr1n22
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l338 sig_type=std_logic lab=r1_n_21}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l339 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=C1p1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 1 {name=l342 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 390 0 1 {name=l343 sig_type=std_logic lab=inp}
T {C1, 8 units of 3.55 pF} -20 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 360 0 0 {name=C1p2 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l346 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 390 0 1 {name=l347 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 360 0 0 {name=C1p3 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 330 0 1 {name=l349 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 240 390 0 1 {name=l350 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 360 0 0 {name=C1p4 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 330 0 1 {name=l352 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 390 0 1 {name=l353 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 360 0 0 {name=C1p5 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 330 0 1 {name=l355 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 390 0 1 {name=l356 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 360 0 0 {name=C1p6 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 330 0 1 {name=l358 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 390 0 1 {name=l359 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 360 0 0 {name=C1p7 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l361 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 390 0 1 {name=l362 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 360 0 0 {name=C1p8 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 330 0 1 {name=l364 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 840 390 0 1 {name=l365 sig_type=std_logic lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C1n1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l367 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 550 0 1 {name=l368 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 520 0 0 {name=C1n2 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l370 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 550 0 1 {name=l371 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 520 0 0 {name=C1n3 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 490 0 1 {name=l373 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 550 0 1 {name=l374 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 520 0 0 {name=C1n4 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 490 0 1 {name=l376 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 360 550 0 1 {name=l377 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 520 0 0 {name=C1n5 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 490 0 1 {name=l379 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 550 0 1 {name=l380 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=C1n6 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 1 {name=l382 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 550 0 1 {name=l383 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 520 0 0 {name=C1n7 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 1 {name=l385 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 720 550 0 1 {name=l386 sig_type=std_logic lab=inn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 520 0 0 {name=C1n8 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 490 0 1 {name=l388 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 840 550 0 1 {name=l389 sig_type=std_logic lab=inn}
