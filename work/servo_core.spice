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
* L4: now feeds only the PMOS cascode reference, on its own node vbnm
XMPcasbias vbnm ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPcasref vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L4: gate moved to vbnm, so the PMOS cascode bias is unchanged
XMNcasref vbpc vbnm vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L4: moved to vbnm, no longer the NMOS cascode gate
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
* L4: doubled from 32/2; their threshold mismatch sits outside both quads and reaches the residual
* at 28 uV per mV with the lower folding-node voltage
XMNcasn s1n vbnc ncn vss sky130_fd_pr__nfet_01v8 L=2 W=64 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L4: doubled from 32/2; their threshold mismatch sits outside both quads and reaches the residual
* at 28 uV per mV with the lower folding-node voltage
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
* L4: doubled with the signal cascodes, so that the CMFB diode keeps the sinks' drain voltage
XMNcmcas cmctl vbnc cmx vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcmctl cmx cmctl vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L4: doubled with the signal cascodes, so that the CMFB diode keeps the sinks' drain voltage
XMNdumpcas cmdump vbnc cmy vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNcmdump cmy cmdump vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L4: one finger of XMPbias, 2.5 uA into the NMOS cascode replica
XMPcasrep vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L4: replica of XMNcasn/XMNcasp at their current density, so vbnc sits one cascode Vgs above vbnx
XMNcasrep vbnc vbnc vbnx vss sky130_fd_pr__nfet_01v8 L=2 W=32 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L4: sets the folding-node voltage to I R, which follows the overdrive of the constant-gm bias
XRcasx vbnx vss vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
* L1: the servo_off gates that sat in series with Rfb (XMNfbp, XMPfbp, XMNfbn, XMPfbn) are removed,
* so intp and intn drive Rfb directly; the inverter now drives only the park switches
XMPoff servo_on servo_off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNoff servo_on servo_off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: parks intp on ina through parkp, shorting Cint
XMNparkop intp servo_off parkp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: PMOS half of the same gate
XMPparkop parkp servo_on intp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: inner half of the T-switch; long, because its leakage into ina reaches the output through Rs
XMNparkip parkp servo_off ina vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: PMOS half of the inner switch
XMPparkip ina servo_on parkp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: holds parkp at vref while the servo runs, so the inner switch sees almost no voltage
XMNclampp parkp servo_on vref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: PMOS half of the clamp
XMPclampp vref servo_off parkp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: parks intn on inb through parkn, shorting Cint
XMNparkon intn servo_off parkn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: PMOS half of the same gate
XMPparkon parkn servo_on intn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: inner half of the T-switch; long, because its leakage into inb reaches the output through Rs
XMNparkin parkn servo_off inb vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: PMOS half of the inner switch
XMPparkin inb servo_on parkn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: holds parkn at vref while the servo runs, so the inner switch sees almost no voltage
XMNclampn parkn servo_on vref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L2: PMOS half of the clamp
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
* L3: low-Vt NMOS, min size; its threshold spread is 22 mV against 56 mV for a min-size nfet_01v8,
* and it conducts at 0.7 V at ss_cold (17 kohm, against 200 kohm)
XMNswax a sn x vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L3: PMOS halves XMPswax, XMPswby, XMPsway, XMPswbx removed. At 0.7 V they barely conduct (1.9 Mohm at tt,
* 140 Mohm at ss_cold), yet their threshold mismatch moves the charge that each gate node
* hands from one input to the other at every phase change
* L3: low-Vt NMOS, min size; its threshold spread is 22 mV against 56 mV for a min-size nfet_01v8,
* and it conducts at 0.7 V at ss_cold (17 kohm, against 200 kohm)
XMNswby b sn y vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L3: low-Vt NMOS, min size; its threshold spread is 22 mV against 56 mV for a min-size nfet_01v8,
* and it conducts at 0.7 V at ss_cold (17 kohm, against 200 kohm)
XMNsway a cn y vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* L3: low-Vt NMOS, min size; its threshold spread is 22 mV against 56 mV for a min-size nfet_01v8,
* and it conducts at 0.7 V at ss_cold (17 kohm, against 200 kohm)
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
