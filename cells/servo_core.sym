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
servo_core.sym  chopped servo integrator with Cint
----------------------------------------} -100 -190 0 0 0.15 0.15 {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -40 -120 -40 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ina dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inb dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=intp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=intn dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=chop dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=servo_off dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vref dir=in}
B 5 37.5 -122.5 42.5 -117.5 {name=ib dir=inout}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ina} -75 -66 0 0 0.2 0.2 {}
T {inb} -75 -26 0 0 0.2 0.2 {}
T {intp} 75 -66 0 1 0.2 0.2 {}
T {intn} 75 -26 0 1 0.2 0.2 {}
T {chop} -75 34 0 0 0.2 0.2 {}
T {servo_off} -75 54 0 0 0.2 0.2 {}
T {vref} -75 74 0 0 0.2 0.2 {}
T {ib} 30 -96 0 0 0.2 0.2 {}
T {vdd} -50 -96 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {@name} 85 85 0 0 0.2 0.2 {}
