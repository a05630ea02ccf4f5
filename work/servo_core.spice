* servo_core  chopped servo integrator, hand-edited from the schematic netlist
.subckt servo_core ina inb intp intn chop servo_off vref ib vdd vss
XMPbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPloada pla ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPloadb plb ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcmtail cmtail ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=15 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPoutn ao_n ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPoutp ao_p ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* now feeds only the PMOS cascode reference, on its own node vbnm
XMPcasbias vbnm ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcasref vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* gate on vbnm, so that the PMOS cascode bias stays as it was
XMNcasref vbpc vbnm vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* on vbnm, no longer the NMOS cascode gate bias
XMNcasbias vbnm vbnm vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xchopin chop ina inb gp gn vdd vss chopper
XMPina da gp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPinb db gn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xchopload chop pla plb pcn pcp vdd vss chopper_mbb
XMPcasn s1n vbpc pcn vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcasp s1p vbpc pcp vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* doubled from 32/2 (both cascodes): their threshold mismatch sits outside both quads and
* reaches the residual at about 21 uV per mV
XMNcasn s1n vbnc ncn vss sky130_fd_pr__nfet_01v8 L=2 W=64 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcasp s1p vbnc ncp vss sky130_fd_pr__nfet_01v8 L=2 W=64 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xchopsink chop da db ncn ncp vdd vss chopper_mbb
XMNsinka da cmctl vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNsinkb db cmctl vss vss sky130_fd_pr__nfet_01v8 L=4 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNoutn ao_n s1n vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNoutp ao_p s1p vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRzn zn s1n vss sky130_fd_pr__res_high_po W=0.35 L=2.5 mult=1 m=1
XRzp zp s1p vss sky130_fd_pr__res_high_po W=0.35 L=2.5 mult=1 m=1
XCcn zn ao_n sky130_fd_pr__cap_mim_m3_1 W=47.8 L=47.8 MF=1 m=1
XCcp zp ao_p sky130_fd_pr__cap_mim_m3_1 W=47.8 L=47.8 MF=1 m=1
Rlinkn intn ao_n sky130_fd_pr__res_generic_m1 W=1 L=1 m=1
Rlinkp intp ao_p sky130_fd_pr__res_generic_m1 W=1 L=1 m=1
XRcmp cm intp vss sky130_fd_pr__res_high_po W=0.35 L=300 mult=1 m=1
XRcmn cm intn vss sky130_fd_pr__res_high_po W=0.35 L=300 mult=1 m=1
XCcmp cm intp sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XCcmn cm intn sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
XMPcma cmctl cm cmtail cmtail sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcmb cmdump vref cmtail cmtail sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* doubled with the signal cascodes (also XMNdumpcas), so that the CMFB diode keeps the sinks' drain voltage
XMNcmcas cmctl vbnc cmx vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcmctl cmx cmctl vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNdumpcas cmdump vbnc cmy vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcmdump cmy cmdump vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 1.25 uA into the NMOS cascode replica
XMPcasrep vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica of XMNcasn and XMNcasp at their current density, so vbnc sits one cascode Vgs above vbnx
XMNcasrep vbnc vbnc vbnx vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* 10 uA into the second-stage replica and the divider
XMPdiv vbnd ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica of XMNoutn and XMNoutp near their current density, so vbnd follows the second stage's Vgs
XMNoutrep vbnd vbnd vss vss sky130_fd_pr__nfet_01v8 L=1 W=9 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* divider that puts the folding nodes (vbnx, and ncn, ncp through the cascodes) at 0.47 of the
* second stage's Vgs plus 47 mV from the replica current, 0.36 to 0.37 V at every corner, so that the
* cascodes keep the rest of the room that the second stage's Vgs leaves them (the old diode bias
* put them 17 mV above vdsat at ff_hot)
XRdivt vbnd vbnx vss sky130_fd_pr__res_high_po W=0.35 L=80 mult=1 m=1
XRdivb vbnx vss vss sky130_fd_pr__res_high_po W=0.35 L=72 mult=1 m=1
* the servo_off gates that sat in series with Rfb (XMNfbp, XMPfbp, XMNfbn, XMPfbn) are removed,
* and intp and intn drive Rfb directly; this inverter now drives only the park switches
XMPoff servo_on servo_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNoff servo_on servo_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* MOS capacitor, about 1.7 pF, that holds vbnc at the CMFB loop's crossover, because the divider
* raised its source impedance to about 60 kohm
XMNcasdec vss vbnc vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* park switches: while servo_off = 1 each T-switch shorts Cint, so the amplifier sits in unity
* feedback and its CMFB holds intp, intn, ina and inb at vref; outer half, on intp
XMNparkop intp servo_off parkp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* PMOS half of the outer switch
XMPparkop parkp servo_on intp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* inner half, touching ina; long for low leakage, because any current into ina reaches the output
* through Rs at about 1.4 mV per pA
XMNparkip parkp servo_off ina vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* PMOS half of the inner switch
XMPparkip ina servo_on parkp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* holds parkp at vref while the servo runs, so the inner switch sees only the few mV between ina
* and vref
XMNclampp parkp servo_on vref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* PMOS half of the clamp
XMPclampp vref servo_off parkp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* park switches of intn and inb, the same as on the other side
XMNparkon intn servo_off parkn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPparkon parkn servo_on intn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNparkin parkn servo_off inb vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPparkin inb servo_on parkn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNclampn parkn servo_on vref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPclampn vref servo_off parkn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCintp0 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp1 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp2 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp3 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp4 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp5 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp6 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp7 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp8 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp9 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp10 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp11 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp12 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp13 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp14 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp15 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp16 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp17 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp18 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp19 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp20 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp21 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp22 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp23 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp24 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp25 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp26 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp27 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp28 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp29 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp30 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp31 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp32 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp33 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp34 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp35 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp36 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp37 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp38 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp39 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp40 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp41 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp42 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp43 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp44 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp45 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp46 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintp47 ina intp sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn0 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn1 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn2 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn3 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn4 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn5 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn6 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn7 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn8 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn9 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn10 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn11 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn12 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn13 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn14 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn15 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn16 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn17 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn18 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn19 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn20 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn21 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn22 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn23 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn24 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn25 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn26 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn27 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn28 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn29 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn30 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn31 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn32 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn33 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn34 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn35 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn36 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn37 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn38 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn39 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn40 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn41 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn42 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn43 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn44 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn45 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn46 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
XCintn47 inb intn sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5 MF=1 m=1
.ends servo_core

* expanding   symbol:  chopper.sym # of pins=7
** sym_path: /work/wt/servo/cells/chopper.sym
** sch_path: /work/wt/servo/cells/chopper.sch
.subckt chopper chop a b x y vdd vss
*.ipin chop
*.iopin a
*.iopin b
*.iopin x
*.iopin y
*.iopin vdd
*.iopin vss
XMPin chopb chop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNin chopb chop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPnors1 nors chopb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPnors2 ps cn nors vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNnors1 ps chopb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNnors2 ps cn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPnorc1 norc chop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPnorc2 pc sn norc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNnorc1 pc chop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNnorc2 pc sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPsd1 sb ps vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNsd1 sb ps vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPsd2 sn sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNsd2 sn sb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcd1 cb pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcd1 cb pc vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcd2 cn cb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcd2 cn cb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* low-Vt NMOS at minimum size (all four switches): its threshold spread, 22 mV, sets the charge that
* each gate node hands from one input to the other at every phase change (56 mV for a minimum
* nfet_01v8), and it conducts at 0.7 V at ss_cold (17 kohm, against 200 kohm)
XMNswax a sn x vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* PMOS halves XMPswax, XMPswby, XMPsway and XMPswbx are removed. At 0.7 V they barely conduct
* (1.9 Mohm at tt, 140 Mohm at ss_cold), yet their threshold mismatch added to the charge
XMNswby b sn y vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNsway a cn y vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNswbx b cn x vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  chopper_mbb.sym # of pins=7
** sym_path: /work/wt/servo/cells/chopper_mbb.sym
** sch_path: /work/wt/servo/cells/chopper_mbb.sch
.subckt chopper_mbb chop a b x y vdd vss
*.ipin chop
*.iopin a
*.iopin b
*.iopin x
*.iopin y
*.iopin vdd
*.iopin vss
XMPin chopb chop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNin chopb chop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPnors1 nors chopb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPnors2 ps cn nors vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNnors1 ps chopb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNnors2 ps cn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPnorc1 norc chop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPnorc2 pc sn norc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNnorc1 pc chop vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNnorc2 pc sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPsd1 sb ps vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNsd1 sb ps vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPsd2 sn sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNsd2 sn sb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcd1 cb pc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcd1 cb pc vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcd2 cn cb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcd2 cn cb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNswax a cb x vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPswax x cn a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNswby b cb y vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPswby y cn b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNsway a sb y vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPsway y sn a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNswbx b sb x vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPswbx x sn b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.end
