v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------
chopper_mbb.sym  switch quad, make before break
----------------------------------------} -80 -150 0 0 0.15 0.15 {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 60 40 80 {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 7 -40 -20 40 20 {}
L 7 -40 20 40 -20 {}
B 5 -42.5 77.5 -37.5 82.5 {name=chop dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=x dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=y dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {a} -55 -34 0 0 0.15 0.15 {}
T {b} -55 6 0 0 0.15 0.15 {}
T {x} 55 -34 0 1 0.15 0.15 {}
T {y} 55 6 0 1 0.15 0.15 {}
T {vdd} 4 -58 0 0 0.15 0.15 {}
T {chop} -50 44 0 0 0.15 0.15 {}
T {vss} 30 44 0 0 0.15 0.15 {}
T {mbb} -15 -50 0 0 0.15 0.15 {}
T {@name} 65 45 0 0 0.2 0.2 {}
