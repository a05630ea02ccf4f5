v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pole_zero.sch  matched R1, C1, R3 and C3 of both sides
----------------------------------------------------------------} -300 -920 0 0 0.4 0.4 {}
C {devices/iopin.sym} -280 -780 0 0 {name=p9 lab=vss}

T {Input stage feedback, R1 and C1} 100 -820 0 0 0.35 0.35 {}
T {R1 and C1 close A1 from each output to the opposite summing node} 100 -785 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -500 2 0 {name=p1 lab=coil_p}
C {devices/iopin.sym} -100 -700 2 0 {name=p4 lab=v1n}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=R1p[21:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=C1p[7:0] model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {R1, 22 units of 1.82 kohm} 180 -660 0 0 0.2 0.2 {}
T {C1, 8 units of 3.55 pF} 700 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l1 sig_type=std_logic lab=v1n,r1_p[20:0]}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l2 sig_type=std_logic lab=r1_p[20:0],coil_p}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l3 sig_type=std_logic lab=vss}
N -100 -700 600 -700 {lab=v1n}
N 600 -700 600 -630 {lab=v1n}
N -100 -500 600 -500 {lab=coil_p}
N 600 -500 600 -570 {lab=coil_p}

C {devices/iopin.sym} -100 -200 2 0 {name=p2 lab=coil_n}
C {devices/iopin.sym} -100 -400 2 0 {name=p3 lab=v1p}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=R1n[21:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C1n[7:0] model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {matches R1p} 180 -360 0 0 0.2 0.2 {}
T {matches C1p} 700 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l4 sig_type=std_logic lab=v1p,r1_n[20:0]}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l5 sig_type=std_logic lab=r1_n[20:0],coil_n}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
N -100 -400 600 -400 {lab=v1p}
N 600 -400 600 -330 {lab=v1p}
N -100 -200 600 -200 {lab=coil_n}
N 600 -200 600 -270 {lab=coil_n}

T {Output stage zero, R3 and C3} 1300 -820 0 0 0.35 0.35 {}
T {R3 with C3 in series from each output to the opposite summing node} 1300 -785 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1100 -700 2 0 {name=p8 lab=out_n}
C {devices/iopin.sym} 1100 -500 2 0 {name=p5 lab=vxp}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=R3p[22:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -600 0 0 {name=C3p[7:0] model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {R3, one unit longer than R1} 1380 -660 0 0 0.2 0.2 {}
T {C3, same units as C1} 1900 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l7 sig_type=std_logic lab=out_n,r3_p[21:0]}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l8 sig_type=std_logic lab=r3_p[21:0],c3_p}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l10 sig_type=std_logic lab=c3_p}
N 1100 -500 1800 -500 {lab=vxp}
N 1800 -500 1800 -570 {lab=vxp}

C {devices/iopin.sym} 1100 -400 2 0 {name=p7 lab=out_p}
C {devices/iopin.sym} 1100 -200 2 0 {name=p6 lab=vxn}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=R3n[22:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=C3n[7:0] model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {matches R3p} 1380 -360 0 0 0.2 0.2 {}
T {matches C3p} 1900 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l12 sig_type=std_logic lab=out_p,r3_n[21:0]}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l13 sig_type=std_logic lab=r3_n[21:0],c3_n}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l15 sig_type=std_logic lab=c3_n}
N 1100 -200 1800 -200 {lab=vxn}
N 1800 -200 1800 -270 {lab=vxn}
