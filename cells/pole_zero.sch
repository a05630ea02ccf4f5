v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pole_zero.sch  matched R1, C1, R3 and C3 of both sides
----------------------------------------------------------------} -300 -1020 0 0 0.4 0.4 {}
C {devices/iopin.sym} -280 -880 0 0 {name=p9 lab=vss}
T {R1 and R3 are metal 1 meanders (0.32 %/K) in series with res_high_po units, so that R1 / R2 rises with the coil's resistance.
The capacitors Cm* are each meander's estimated capacitance to the substrate, spread over five ladder sections.
They are not devices, and the drawn leaf's extraction replaces them.} -300 -960 0 0 0.2 0.2 {}

T {Input stage feedback, R1 and C1} 0 -840 0 0 0.35 0.35 {}
C {devices/iopin.sym} -100 -500 2 0 {name=p1 lab=coil_p}
C {devices/iopin.sym} -100 -700 2 0 {name=p4 lab=v1n}
C {sky130_fd_pr/res_generic_m1.sym} 200 -600 0 0 {name=R1mp[4:0]
W=0.14
L=5660
model=res_generic_m1
mult=1}
C {devices/capa.sym} 100 -600 0 0 {name=Cm1p[3:0] m=1 value=44f}
C {devices/capa.sym} 20 -600 0 0 {name=Cm1op m=1 value=22f}
C {devices/capa.sym} 280 -420 0 0 {name=Cm1jp m=1 value=22f}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=R1p[2:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=C1p[7:0] model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {R1 meander, 34.5 kohm, 28.3 mm of 0.14 um metal 1
in five sections} 130 -800 0 0 0.2 0.2 {}
T {0.14 um keeps each meander near 7900 um2 and 0.22 pF.
Wider lines cut the res corners' spread but
grow area and capacitance with the width.} 130 -420 0 0 0.2 0.2 {}
T {Estimated meander capacitance, 0.219 pF in all:
7924 um2 footprint at 0.28 um pitch x 25.78 aF/um2
plus 356 um outline x 40.57 aF/um (kit's Magic
tech file, metal 1 to substrate). 44 fF a node,
half at each end.} -300 -420 0 0 0.2 0.2 {}
T {R1 poly, 3 units of 1.82 kohm,
14 % of R1} 430 -680 0 0 0.2 0.2 {}
T {C1, 8 units of 3.55 pF} 700 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l1 sig_type=std_logic lab=v1n,r1m_p[3:0]}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l2 sig_type=std_logic lab=r1m_p[3:0],r1j_p}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l3 sig_type=std_logic lab=r1m_p[3:0]}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -390 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l7 sig_type=std_logic lab=r1j_p,r1_p[1:0]}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l8 sig_type=std_logic lab=r1_p[1:0],coil_p}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l10 sig_type=std_logic lab=r1j_p}
N -100 -700 600 -700 {lab=v1n}
N 600 -700 600 -630 {lab=v1n}
N 20 -700 20 -630 {lab=v1n}
N -100 -500 600 -500 {lab=coil_p}
N 600 -500 600 -570 {lab=coil_p}

C {devices/iopin.sym} -100 -100 2 0 {name=p2 lab=coil_n}
C {devices/iopin.sym} -100 -300 2 0 {name=p3 lab=v1p}
C {sky130_fd_pr/res_generic_m1.sym} 200 -200 0 0 {name=R1mn[4:0]
W=0.14
L=5660
model=res_generic_m1
mult=1}
C {devices/capa.sym} 100 -200 0 0 {name=Cm1n[3:0] m=1 value=44f}
C {devices/capa.sym} 20 -200 0 0 {name=Cm1on m=1 value=22f}
C {devices/capa.sym} 280 -20 0 0 {name=Cm1jn m=1 value=22f}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R1n[2:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C1n[7:0] model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {matches the p side} 430 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l11 sig_type=std_logic lab=v1p,r1m_n[3:0]}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l12 sig_type=std_logic lab=r1m_n[3:0],r1j_n}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l13 sig_type=std_logic lab=r1m_n[3:0]}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 10 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l17 sig_type=std_logic lab=r1j_n,r1_n[1:0]}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l18 sig_type=std_logic lab=r1_n[1:0],coil_n}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l20 sig_type=std_logic lab=r1j_n}
N -100 -300 600 -300 {lab=v1p}
N 600 -300 600 -230 {lab=v1p}
N 20 -300 20 -230 {lab=v1p}
N -100 -100 600 -100 {lab=coil_n}
N 600 -100 600 -170 {lab=coil_n}

T {Output stage zero, R3 and C3} 1100 -840 0 0 0.35 0.35 {}
T {R3 is built as R1 and lengthened by R3trim alone. Trim its L so that fz2 against fp1 sits centred between ss_cold and ff_hot.} 1100 -805 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1000 -700 2 0 {name=p8 lab=out_n}
C {devices/iopin.sym} 1000 -500 2 0 {name=p5 lab=vxp}
C {sky130_fd_pr/res_generic_m1.sym} 1300 -600 0 0 {name=R3mp[4:0]
W=0.14
L=5660
model=res_generic_m1
mult=1}
C {devices/capa.sym} 1200 -600 0 0 {name=Cm3p[3:0] m=1 value=44f}
C {devices/capa.sym} 1120 -600 0 0 {name=Cm3op m=1 value=22f}
C {devices/capa.sym} 1380 -420 0 0 {name=Cm3jp m=1 value=22f}
C {sky130_fd_pr/res_generic_m1.sym} 1500 -600 0 0 {name=R3trimp
W=0.14
L=1294
model=res_generic_m1
mult=1}
C {devices/capa.sym} 1580 -420 0 0 {name=Cm3tp m=1 value=10.0f}
C {sky130_fd_pr/res_high_po.sym} 1700 -600 0 0 {name=R3p[2:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -600 0 0 {name=C3p[7:0] model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {R3 meander, as R1's} 1230 -680 0 0 0.2 0.2 {}
T {trim, 1.58 kohm, 10.0 fF
at 7.7 aF per um of line} 1480 -680 0 0 0.2 0.2 {}
T {R3 poly, as R1's} 1730 -680 0 0 0.2 0.2 {}
T {C3, same units as C1} 2000 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l21 sig_type=std_logic lab=out_n,r3m_p[3:0]}
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l22 sig_type=std_logic lab=r3m_p[3:0],r3j_p}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=l23 sig_type=std_logic lab=r3m_p[3:0]}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -390 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l27 sig_type=std_logic lab=r3j_p}
C {devices/lab_pin.sym} 1580 -390 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l48 sig_type=std_logic lab=r3t_p}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l49 sig_type=std_logic lab=r3j_p}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l50 sig_type=std_logic lab=r3t_p}
C {devices/lab_pin.sym} 1700 -630 0 0 {name=l29 sig_type=std_logic lab=r3t_p,r3_p[1:0]}
C {devices/lab_pin.sym} 1700 -570 0 0 {name=l30 sig_type=std_logic lab=r3_p[1:0],c3_p}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -630 0 1 {name=l32 sig_type=std_logic lab=c3_p}
N 1000 -700 1120 -700 {lab=out_n}
N 1120 -700 1120 -630 {lab=out_n}
N 1000 -500 1900 -500 {lab=vxp}
N 1900 -500 1900 -570 {lab=vxp}

C {devices/iopin.sym} 1000 -300 2 0 {name=p7 lab=out_p}
C {devices/iopin.sym} 1000 -100 2 0 {name=p6 lab=vxn}
C {sky130_fd_pr/res_generic_m1.sym} 1300 -200 0 0 {name=R3mn[4:0]
W=0.14
L=5660
model=res_generic_m1
mult=1}
C {devices/capa.sym} 1200 -200 0 0 {name=Cm3n[3:0] m=1 value=44f}
C {devices/capa.sym} 1120 -200 0 0 {name=Cm3on m=1 value=22f}
C {devices/capa.sym} 1380 -20 0 0 {name=Cm3jn m=1 value=22f}
C {sky130_fd_pr/res_generic_m1.sym} 1500 -200 0 0 {name=R3trimn
W=0.14
L=1294
model=res_generic_m1
mult=1}
C {devices/capa.sym} 1580 -20 0 0 {name=Cm3tn m=1 value=10.0f}
C {sky130_fd_pr/res_high_po.sym} 1700 -200 0 0 {name=R3n[2:0]
W=1.41
L=6.69
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -200 0 0 {name=C3n[7:0] model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
T {matches the p side, R3trimn equal to R3trimp} 1230 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l33 sig_type=std_logic lab=out_p,r3m_n[3:0]}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l34 sig_type=std_logic lab=r3m_n[3:0],r3j_n}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l35 sig_type=std_logic lab=r3m_n[3:0]}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 10 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l39 sig_type=std_logic lab=r3j_n}
C {devices/lab_pin.sym} 1580 10 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l60 sig_type=std_logic lab=r3t_n}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l61 sig_type=std_logic lab=r3j_n}
C {devices/lab_pin.sym} 1500 -170 0 0 {name=l62 sig_type=std_logic lab=r3t_n}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l41 sig_type=std_logic lab=r3t_n,r3_n[1:0]}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=l42 sig_type=std_logic lab=r3_n[1:0],c3_n}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l44 sig_type=std_logic lab=c3_n}
N 1000 -300 1120 -300 {lab=out_p}
N 1120 -300 1120 -230 {lab=out_p}
N 1000 -100 1900 -100 {lab=vxn}
N 1900 -100 1900 -170 {lab=vxn}
