v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------
pole_zero.sym  matched R1, C1, R3 and C3
------------------------------------------------} -80 -190 0 0 0.15 0.15 {hide=true}
B 5 -102.5 -52.5 -97.5 -47.5 {name=coil_p dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=coil_n dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=v1p dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=v1n dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vxp dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vxn dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=out_p dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=out_n dir=inout}
B 5 -42.5 87.5 -37.5 92.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 -40 70 -40 90 {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
T {coil_p} -75 -56 0 0 0.2 0.2 {}
T {coil_n} -75 -36 0 0 0.2 0.2 {}
T {v1p} -75 -16 0 0 0.2 0.2 {}
T {v1n} -75 4 0 0 0.2 0.2 {}
T {vxp} -75 24 0 0 0.2 0.2 {}
T {vxn} -75 44 0 0 0.2 0.2 {}
T {out_p} 75 -56 0 1 0.2 0.2 {}
T {out_n} 75 -36 0 1 0.2 0.2 {}
T {vss} -37 54 0 0 0.2 0.2 {}
T {@symname} -80 100 0 0 0.25 0.25 {}
T {@name} -80 -115 0 0 0.25 0.25 {}
