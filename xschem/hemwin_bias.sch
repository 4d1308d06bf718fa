v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hemwin bias} 0 -1400 0 0 0.6 0.6 {}
C {iopin.sym} 0 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 -950 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -900 0 0 {name=p3 lab=PD}
C {opin.sym} 400 -1000 0 0 {name=p4 lab=VBN}
C {opin.sym} 400 -950 0 0 {name=p5 lab=VCMI}
C {opin.sym} 400 -900 0 0 {name=p6 lab=VCML}
C {opin.sym} 400 -850 0 0 {name=p7 lab=BIASOK}
T {power-down switches} 0 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1d lab=PDN}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l1s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=VSS}
T {PD inverter, long L for low leakage} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l2s lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l2g lab=PD}
C {lab_pin.sym} 1020 30 0 1 {name=l2d lab=PDN}
C {lab_pin.sym} 1020 0 0 1 {name=l2b lab=VDD}
T {PD inverter, long L for low leakage} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l3s lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l3g lab=PDN}
C {lab_pin.sym} 2020 30 0 1 {name=l3d lab=PG}
C {lab_pin.sym} 2020 0 0 1 {name=l3b lab=VDD}
T {turns every mirror off in power-down} 2060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l4d lab=NG}
C {lab_pin.sym} 2980 0 0 0 {name=l4g lab=PD}
C {lab_pin.sym} 3020 30 0 1 {name=l4s lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l4b lab=VSS}
T {grounds the core gate in power-down} 3060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l5d lab=VBN}
C {lab_pin.sym} 3980 0 0 0 {name=l5g lab=PD}
C {lab_pin.sym} 4020 30 0 1 {name=l5s lab=VSS}
C {lab_pin.sym} 4020 0 0 1 {name=l5b lab=VSS}
T {holds VBN low in power-down} 4060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=l6d lab=VCMI}
C {lab_pin.sym} 4980 0 0 0 {name=l6g lab=PD}
C {lab_pin.sym} 5020 30 0 1 {name=l6s lab=VSS}
C {lab_pin.sym} 5020 0 0 1 {name=l6b lab=VSS}
T {holds VCMI low in power-down} 5060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 0 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=l7d lab=ST}
C {lab_pin.sym} 5980 0 0 0 {name=l7g lab=PD}
C {lab_pin.sym} 6020 30 0 1 {name=l7s lab=VSS}
C {lab_pin.sym} 6020 0 0 1 {name=l7b lab=VSS}
T {keeps the start-up device off against MP2} 6060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MP3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=l8s lab=VDD}
C {lab_pin.sym} 6980 0 0 0 {name=l8g lab=PDN}
C {lab_pin.sym} 7020 30 0 1 {name=l8d lab=Y}
C {lab_pin.sym} 7020 0 0 1 {name=l8b lab=VDD}
T {forces BIASOK low in power-down} 7060 -80 0 0 0.2 0.2 {}
T {constant-gm core} 0 750 0 0 0.4 0.4 {}
T {Core devices are large because each mV of offset in MN10, MP10 or MP11 moves the BIASOK trip by 9 to 15 mV.} 0 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN10 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l10d lab=NG}
C {lab_pin.sym} -20 1000 0 0 {name=l10g lab=NG}
C {lab_pin.sym} 20 1030 0 1 {name=l10s lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l10b lab=VSS}
T {unit diode, 32 um2 because its offset moves the BIASOK trip twice, through the core and the sink} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MN11 L=4 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l11d lab=PG}
C {lab_pin.sym} 980 1000 0 0 {name=l11g lab=NG}
C {lab_pin.sym} 1020 1030 0 1 {name=l11s lab=NR}
C {lab_pin.sym} 1020 1000 0 1 {name=l11b lab=VSS}
T {four MN10 units, K=4 sets gm = 1/RS} 1060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=RS W=0.69 L=39 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 1 {name=l12p lab=NR}
C {lab_pin.sym} 2000 1030 0 1 {name=l12m lab=VSS}
C {lab_pin.sym} 1980 1000 0 0 {name=l12b lab=VSS}
T {about 19 kohm for 3 uA in the core} 2060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=MP10 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l13s lab=VDD}
C {lab_pin.sym} 2980 1000 0 0 {name=l13g lab=PG}
C {lab_pin.sym} 3020 1030 0 1 {name=l13d lab=PGM}
C {lab_pin.sym} 3020 1000 0 1 {name=l13b lab=VDD}
T {upper half of the mirror diode, two W=4 L=2 units side by side} 3060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1000 0 0 {name=MP11 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 970 0 1 {name=l14s lab=VDD}
C {lab_pin.sym} 3980 1000 0 0 {name=l14g lab=PG}
C {lab_pin.sym} 4020 1030 0 1 {name=l14d lab=NGM}
C {lab_pin.sym} 4020 1000 0 1 {name=l14b lab=VDD}
T {upper half of the 1:1 copy into the unit diode} 4060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1300 0 0 {name=MP25 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=lmp25a lab=PGM}
C {lab_pin.sym} 2980 1300 0 0 {name=lmp25b lab=PG}
C {lab_pin.sym} 3020 1330 0 1 {name=lmp25c lab=PG}
C {lab_pin.sym} 3020 1300 0 1 {name=lmp25d lab=VDD}
T {lower half, the stack of four units matches a W=4 L=2 copy with half its offset} 3060 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1300 0 0 {name=MP26 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1270 0 1 {name=lmp26a lab=NGM}
C {lab_pin.sym} 3980 1300 0 0 {name=lmp26b lab=PG}
C {lab_pin.sym} 4020 1330 0 1 {name=lmp26c lab=NG}
C {lab_pin.sym} 4020 1300 0 1 {name=lmp26d lab=VDD}
T {lower half of the copy, equal to MP25} 4060 1220 0 0 0.2 0.2 {}
T {start-up} 5000 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1000 0 0 {name=MP19 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 970 0 1 {name=l15s lab=VDD}
C {lab_pin.sym} 4980 1000 0 0 {name=l15g lab=PD}
C {lab_pin.sym} 5020 1030 0 1 {name=l15d lab=ST}
C {lab_pin.sym} 5020 1000 0 1 {name=l15b lab=VDD}
T {weak pull-up, L=10 lifts ST twice as fast as L=20 and stays under 1 uA} 5060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 1000 0 0 {name=MN16 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 970 0 1 {name=l16d lab=ST}
C {lab_pin.sym} 5980 1000 0 0 {name=l16g lab=NG}
C {lab_pin.sym} 6020 1030 0 1 {name=l16s lab=VSS}
C {lab_pin.sym} 6020 1000 0 1 {name=l16b lab=VSS}
T {senses the core, overpowers MP19 once it runs, L=4 so it sees NG as MN10 does, W=8 against the stronger MP19} 6060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1000 0 0 {name=MN17 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 970 0 1 {name=l17d lab=PG}
C {lab_pin.sym} 6980 1000 0 0 {name=l17g lab=ST}
C {lab_pin.sym} 7020 1030 0 1 {name=l17s lab=VSS}
C {lab_pin.sym} 7020 1000 0 1 {name=l17b lab=VSS}
T {pulls the mirror gate down while the core is off, weak so the core current overshoots less} 7060 920 0 0 0.2 0.2 {}
T {VBN} 0 1750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP12 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l20s lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l20g lab=PG}
C {lab_pin.sym} 20 2030 0 1 {name=l20d lab=VBN}
C {lab_pin.sym} 20 2000 0 1 {name=l20b lab=VDD}
T {3 uA copy of the core} 60 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MN12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l21d lab=VBN}
C {lab_pin.sym} 980 2000 0 0 {name=l21g lab=VBN}
C {lab_pin.sym} 1020 2030 0 1 {name=l21s lab=VSS}
C {lab_pin.sym} 1020 2000 0 1 {name=l21b lab=VSS}
T {agreed VBN diode, a quarter of each W=4 L=1 tail} 1060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2000 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 1 {name=l22a lab=VBN}
C {lab_pin.sym} 2000 2030 0 1 {name=l22b lab=VSS}
T {0.25 pF, small because the tails already give 1 pF and VBN must settle fast} 2060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7000 2000 0 0 {name=C2 model=cap_mim_m3_1 W=40 L=40 MF=4 spiceprefix=X}
C {lab_pin.sym} 7000 1970 0 1 {name=l27a lab=VCMI}
C {lab_pin.sym} 7000 2030 0 1 {name=l27b lab=VSS}
T {12.8 pF on the follower output, holds VCMI when the 62 top plates join it at the rise of P1E} 7060 1920 0 0 0.2 0.2 {}
T {BIASOK detector} 4000 2750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 3000 0 0 {name=MP16 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 2970 0 1 {name=l34s lab=VDD}
C {lab_pin.sym} 3980 3000 0 0 {name=l34g lab=PG}
C {lab_pin.sym} 4020 3030 0 1 {name=l34d lab=X}
C {lab_pin.sym} 4020 3000 0 1 {name=l34b lab=VDD}
T {6 uA copy, twice the core} 4060 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5000 3000 0 0 {name=ROK W=0.35 L=196 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 2970 0 1 {name=l35p lab=X}
C {lab_pin.sym} 5000 3030 0 1 {name=l35m lab=VSS}
C {lab_pin.sym} 4980 3000 0 0 {name=l35b lab=VSS}
T {183 kohm, X reaches the MN14 threshold at half current} 5060 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 3000 0 0 {name=MN14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 2970 0 1 {name=l36d lab=YS}
C {lab_pin.sym} 5980 3000 0 0 {name=l36g lab=X}
C {lab_pin.sym} 6020 3030 0 1 {name=l36s lab=VSS}
C {lab_pin.sym} 6020 3000 0 1 {name=l36b lab=VSS}
T {threshold detector} 6060 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 3000 0 0 {name=MP17 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 2970 0 1 {name=l37s lab=VDD}
C {lab_pin.sym} 6980 3000 0 0 {name=l37g lab=PG}
C {lab_pin.sym} 7020 3030 0 1 {name=l37d lab=Y}
C {lab_pin.sym} 7020 3000 0 1 {name=l37b lab=VDD}
T {0.2 uA load, one sixteenth of the core} 7060 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 3000 0 0 {name=MN15 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 2970 0 1 {name=l38d lab=BIASOK}
C {lab_pin.sym} 7980 3000 0 0 {name=l38g lab=Y}
C {lab_pin.sym} 8020 3030 0 1 {name=l38s lab=VSS}
C {lab_pin.sym} 8020 3000 0 1 {name=l38b lab=VSS}
T {output inverter, drives the logic reset} 8060 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 3000 0 0 {name=MP18 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 2970 0 1 {name=l39s lab=VDD}
C {lab_pin.sym} 8980 3000 0 0 {name=l39g lab=Y}
C {lab_pin.sym} 9020 3030 0 1 {name=l39d lab=BIASOK}
C {lab_pin.sym} 9020 3000 0 1 {name=l39b lab=VDD}
T {output inverter} 9060 2920 0 0 0.2 0.2 {}
T {supply level detector} 0 3750 0 0 0.4 0.4 {}
T {The trip is VSG of MP20 plus the RD1 and RD2 drop at half the core current, near 1.5 V. A stacked nfet and pfet threshold alone is above 1.6 V at ss and -40 C, so the resistor drop takes the place of the nfet.} 0 3820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MP20 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=lmp20a lab=VDD}
C {lab_pin.sym} -20 4000 0 0 {name=lmp20g lab=SA}
C {lab_pin.sym} 20 4030 0 1 {name=lmp20c lab=SA}
C {lab_pin.sym} 20 4000 0 1 {name=lmp20b lab=VDD}
T {sense diode, its VSG is the part of the trip that falls with temperature, 16 um2 for matching} 60 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 4000 0 0 {name=RD1 W=0.35 L=278 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3970 0 1 {name=lrd1p lab=SA}
C {lab_pin.sym} 1000 4030 0 1 {name=lrd1m lab=SH}
C {lab_pin.sym} 980 4000 0 0 {name=lrd1b lab=VSS}
T {278 kohm, half the core current here adds the part that rises with temperature} 1060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 4000 0 0 {name=RD2 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3970 0 1 {name=lrd2p lab=SH}
C {lab_pin.sym} 2000 4030 0 1 {name=lrd2m lab=SL}
C {lab_pin.sym} 1980 4000 0 0 {name=lrd2b lab=VSS}
T {22 kohm, shorted while the supply is good, about 40 mV of hysteresis} 2060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 4000 0 0 {name=MN20 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3970 0 1 {name=lmn20a lab=SL}
C {lab_pin.sym} 2980 4000 0 0 {name=lmn20g lab=PDN}
C {lab_pin.sym} 3020 4030 0 1 {name=lmn20c lab=VSS}
C {lab_pin.sym} 3020 4000 0 1 {name=lmn20b lab=VSS}
T {opens the sense chain in power-down} 3060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 4000 0 0 {name=MN21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 3970 0 1 {name=lmn21a lab=SH}
C {lab_pin.sym} 3980 4000 0 0 {name=lmn21g lab=SOK}
C {lab_pin.sym} 4020 4030 0 1 {name=lmn21c lab=SL}
C {lab_pin.sym} 4020 4000 0 1 {name=lmn21b lab=VSS}
T {shorts RD2 while SOK is high, so the supply must fall further to clear it} 4060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 4000 0 0 {name=MP21 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 3970 0 1 {name=lmp21a lab=VDD}
C {lab_pin.sym} 4980 4000 0 0 {name=lmp21g lab=SA}
C {lab_pin.sym} 5020 4030 0 1 {name=lmp21c lab=SOK}
C {lab_pin.sym} 5020 4000 0 1 {name=lmp21b lab=VDD}
T {copies the chain current onto SOK, same as MP20} 5060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 4000 0 0 {name=MN22 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 3970 0 1 {name=lmn22a lab=SOK}
C {lab_pin.sym} 5980 4000 0 0 {name=lmn22g lab=NG}
C {lab_pin.sym} 6020 4030 0 1 {name=lmn22c lab=SK}
C {lab_pin.sym} 6020 4000 0 1 {name=lmn22b lab=VSS}
T {with MN25, two MN10 units in series sink half the core current} 6060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 4000 0 0 {name=MN23 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 3970 0 1 {name=lmn23a lab=SOK}
C {lab_pin.sym} 6980 4000 0 0 {name=lmn23g lab=PD}
C {lab_pin.sym} 7020 4030 0 1 {name=lmn23c lab=VSS}
C {lab_pin.sym} 7020 4000 0 1 {name=lmn23b lab=VSS}
T {holds SOK low in power-down} 7060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 4000 0 0 {name=MN24 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 3970 0 1 {name=lmn24a lab=Y}
C {lab_pin.sym} 7980 4000 0 0 {name=lmn24g lab=SOK}
C {lab_pin.sym} 8020 4030 0 1 {name=lmn24c lab=YS}
C {lab_pin.sym} 8020 4000 0 1 {name=lmn24b lab=VSS}
T {in series with MN14, so BIASOK also needs SOK} 8060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 4000 0 0 {name=MN25 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 3970 0 1 {name=lmn25a lab=SK}
C {lab_pin.sym} 8980 4000 0 0 {name=lmn25g lab=NG}
C {lab_pin.sym} 9020 4030 0 1 {name=lmn25c lab=VSS}
C {lab_pin.sym} 9020 4000 0 1 {name=lmn25b lab=VSS}
T {second unit of the half-current sink} 9060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10000 4000 0 0 {name=MP22 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 3970 0 1 {name=lmp22a lab=VDD}
C {lab_pin.sym} 9980 4000 0 0 {name=lmp22g lab=PDN}
C {lab_pin.sym} 10020 4030 0 1 {name=lmp22c lab=SA}
C {lab_pin.sym} 10020 4000 0 1 {name=lmp22b lab=VDD}
T {precharges SA to VDD in power-down, keeps MP21 off and the chain quiet} 10060 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 5000 0 0 {name=RL W=0.69 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 4970 0 1 {name=lrlp lab=VCLR}
C {lab_pin.sym} 3000 5030 0 1 {name=lrlm lab=NL}
C {lab_pin.sym} 2980 5000 0 0 {name=lrlb lab=VSS}
T {67 kohm, lifts VCLR about 0.4 V over VBN at 6 uA} 3060 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 5000 0 0 {name=MN30 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 4970 0 1 {name=lmn30a lab=NL}
C {lab_pin.sym} 3980 5000 0 0 {name=lmn30b lab=NL}
C {lab_pin.sym} 4020 5030 0 1 {name=lmn30c lab=VSS}
C {lab_pin.sym} 4020 5000 0 1 {name=lmn30d lab=VSS}
T {VBN diode unit, same density as MN12} 4060 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 5000 0 0 {name=MN31 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 4970 0 1 {name=lmn31a lab=NL}
C {lab_pin.sym} 4980 5000 0 0 {name=lmn31b lab=NL}
C {lab_pin.sym} 5020 5030 0 1 {name=lmn31c lab=VSS}
C {lab_pin.sym} 5020 5000 0 1 {name=lmn31d lab=VSS}
T {second unit} 5060 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 5000 0 0 {name=MN32 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 4970 0 1 {name=lmn32a lab=NL}
C {lab_pin.sym} 5980 5000 0 0 {name=lmn32b lab=NL}
C {lab_pin.sym} 6020 5030 0 1 {name=lmn32c lab=VSS}
C {lab_pin.sym} 6020 5000 0 1 {name=lmn32d lab=VSS}
T {third unit} 6060 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 5000 0 0 {name=MN33 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 4970 0 1 {name=lmn33a lab=VCML}
C {lab_pin.sym} 6980 5000 0 0 {name=lmn33b lab=PD}
C {lab_pin.sym} 7020 5030 0 1 {name=lmn33c lab=VSS}
C {lab_pin.sym} 7020 5000 0 1 {name=lmn33d lab=VSS}
T {holds VCML low in power-down} 7060 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8000 5000 0 0 {name=C3 model=cap_mim_m3_1 W=40 L=40 MF=4 spiceprefix=X}
C {lab_pin.sym} 8000 4970 0 1 {name=l33a lab=VCML}
C {lab_pin.sym} 8000 5030 0 1 {name=l33b lab=VSS}
T {12.8 pF on the follower output: the latch reset at the rise of P1E kicks all 62 latch inputs at once, and a smaller capacitor let VCML jump by 0.36 V, which cut off the preamplifier loads through the offset capacitors} 8060 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1000 0 0 {name=MN51 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 970 0 1 {name=lmn510 lab=VDD}
C {lab_pin.sym} 7980 1000 0 0 {name=lmn511 lab=ST}
C {lab_pin.sym} 8020 1030 0 1 {name=lmn512 lab=NG}
C {lab_pin.sym} 8020 1000 0 1 {name=lmn513 lab=VSS}
T {lifts NG while the core is off, so MN11 and MN16 see the core start before PG has fallen far, weak so NG does not sit at the MN16 trip at ss_hot} 8060 920 0 0 0.2 0.2 {}
T {BIASOK start-up hold} 0 6550 0 0 0.4 0.4 {}
T {The supply detector compares its chain current with half the core current, so it reads high until the core runs. MN53 holds SOK low while the start-up is active, CX delays X by about 90 ns so that SOK has settled when X rises, and CY keeps Y high against the kick coupled through MP17. Without them BIASOK pulses high for tens of ns after PD falls.} 0 6620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6800 0 0 {name=MN53 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6770 0 1 {name=lmn530 lab=SOK}
C {lab_pin.sym} -20 6800 0 0 {name=lmn531 lab=ST}
C {lab_pin.sym} 20 6830 0 1 {name=lmn532 lab=VSS}
C {lab_pin.sym} 20 6800 0 1 {name=lmn533 lab=VSS}
T {holds SOK low while ST is high} 60 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 6800 0 0 {name=CX model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 6770 0 1 {name=lcxa lab=X}
C {lab_pin.sym} 1000 6830 0 1 {name=lcxb lab=VSS}
T {0.5 pF, with ROK about 90 ns on X} 1060 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 6800 0 0 {name=CY model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 6770 0 1 {name=lcya lab=Y}
C {lab_pin.sym} 2000 6830 0 1 {name=lcyb lab=VDD}
T {35 fF to VDD, holds Y high when PG steps} 2060 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 6800 0 0 {name=MN52 L=1 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 6770 0 1 {name=lmn520 lab=NC52}
C {lab_pin.sym} 3980 6800 0 0 {name=lmn521 lab=VBN}
C {lab_pin.sym} 4020 6830 0 1 {name=lmn522 lab=VSS}
C {lab_pin.sym} 4020 6800 0 1 {name=lmn523 lab=VSS}
T {four VBN diode units, 12 uA} 4060 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 6800 0 0 {name=MP45 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 6770 0 1 {name=lmp450 lab=VDD}
C {lab_pin.sym} 5980 6800 0 0 {name=lmp451 lab=PDN}
C {lab_pin.sym} 6020 6830 0 1 {name=lmp452 lab=PGR}
C {lab_pin.sym} 6020 6800 0 1 {name=lmp453 lab=VDD}
T {pulls PGR to VDD in power-down, so the copies do not leak} 6060 6720 0 0 0.2 0.2 {}
T {replica mirror} 4000 6550 0 0 0.4 0.4 {}
T {The copies hang on PGR, a mirror of VBN, instead of PG. This takes their gate off the core, and VCMI and VCML rise with VBN instead of following the core overshoot. Every copy is cascoded from PGC, so its current does not follow VDD, and PGR and PGC carry capacitors to VDD so that a supply edge leaves the copies unmoved.} 4000 6620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 6800 0 0 {name=MN54 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 6770 0 1 {name=lmn54d lab=PGC}
C {lab_pin.sym} 4980 6800 0 0 {name=lmn54g lab=VBN}
C {lab_pin.sym} 5020 6830 0 1 {name=lmn54s lab=NC52}
C {lab_pin.sym} 5020 6800 0 1 {name=lmn54b lab=VSS}
T {cascode of MN52 on VBN, low threshold so MN52 keeps about 0.15 V} 5060 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7000 6800 0 0 {name=MP44 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7020 6770 0 1 {name=lmp44s lab=VDD}
C {lab_pin.sym} 6980 6800 0 0 {name=lmp44g lab=PGR}
C {lab_pin.sym} 7020 6830 0 1 {name=lmp44d lab=PGD}
C {lab_pin.sym} 7020 6800 0 1 {name=lmp44b lab=VDD}
T {diode of four W=4 L=2 units, each copy on PGR gets 3 uA} 7060 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8000 6800 0 0 {name=MP46 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8020 6770 0 1 {name=lmp46s lab=PGD}
C {lab_pin.sym} 7980 6800 0 0 {name=lmp46g lab=PGC}
C {lab_pin.sym} 8020 6830 0 1 {name=lmp46d lab=PGR}
C {lab_pin.sym} 8020 6800 0 1 {name=lmp46b lab=VDD}
T {its cascode, so the diode sees the VDS of the copies} 8060 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 9000 6800 0 0 {name=RPC W=0.69 L=34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 9000 6770 0 1 {name=lrpcp lab=PGR}
C {lab_pin.sym} 9000 6830 0 1 {name=lrpcm lab=PGC}
C {lab_pin.sym} 8980 6800 0 0 {name=lrpcb lab=VSS}
T {16 kohm, PGC 0.18 V below PGR for the cascodes} 9060 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10000 6800 0 0 {name=CPR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 10000 6770 0 1 {name=lcpra lab=PGR}
C {lab_pin.sym} 10000 6830 0 1 {name=lcprb lab=VDD}
T {0.2 pF to VDD, PGR follows a supply edge} 10060 6720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11000 6800 0 0 {name=CPC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 11000 6770 0 1 {name=lcpca lab=PGC}
C {lab_pin.sym} 11000 6830 0 1 {name=lcpcb lab=VDD}
T {0.2 pF to VDD, so does PGC} 11060 6720 0 0 0.2 0.2 {}
T {VCMI replica} 3000 1750 0 0 0.4 0.4 {}
T {VCMR is the VGS of one preamplifier input device at its current, over VS, the tail stand-in. MN56 holds VS one VGS below VBN at a tenth of the VBN diode density, so VS follows VBN and the tail VDSAT. MP47 shifts VCMR down to VCMG at the follower density, and VCMG is referred to VSS.} 3000 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2000 0 0 {name=MP13 L=2 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1970 0 1 {name=lmp13s lab=VDD}
C {lab_pin.sym} 2980 2000 0 0 {name=lmp13g lab=PGR}
C {lab_pin.sym} 3020 2030 0 1 {name=lmp13d lab=VCA}
C {lab_pin.sym} 3020 2000 0 1 {name=lmp13b lab=VDD}
T {three 3 uA copies, 6 uA for MN13 and 3 uA for MP47} 3060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 2000 0 0 {name=MP14 L=2 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 1970 0 1 {name=lmp14s lab=VCA}
C {lab_pin.sym} 3980 2000 0 0 {name=lmp14g lab=PGC}
C {lab_pin.sym} 4020 2030 0 1 {name=lmp14d lab=VCMR}
C {lab_pin.sym} 4020 2000 0 1 {name=lmp14b lab=VDD}
T {cascode of MP13} 4060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 2000 0 0 {name=MN13 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 1970 0 1 {name=lmn13d lab=VCMR}
C {lab_pin.sym} 4980 2000 0 0 {name=lmn13g lab=VCMR}
C {lab_pin.sym} 5020 2030 0 1 {name=lmn13s lab=VS}
C {lab_pin.sym} 5020 2000 0 1 {name=lmn13b lab=VSS}
T {replica of one input device at 6 uA} 5060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 2000 0 0 {name=MN56 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 1970 0 1 {name=lmn56d lab=VCMI}
C {lab_pin.sym} 5980 2000 0 0 {name=lmn56g lab=VBN}
C {lab_pin.sym} 6020 2030 0 1 {name=lmn56s lab=VS}
C {lab_pin.sym} 6020 2000 0 1 {name=lmn56b lab=VSS}
T {tail stand-in, a follower of VBN at a tenth of its density, drain on VCMI so its VDS is still} 6060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 2000 0 0 {name=MN57 L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1970 0 1 {name=lmn57d lab=VS}
C {lab_pin.sym} 7980 2000 0 0 {name=lmn57g lab=VBN}
C {lab_pin.sym} 8020 2030 0 1 {name=lmn57s lab=VSS}
C {lab_pin.sym} 8020 2000 0 1 {name=lmn57b lab=VSS}
T {three VBN diode units, sink MN13 and MN56 together} 8060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 2000 0 0 {name=MP47 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9020 1970 0 1 {name=lmp47s lab=VCMR}
C {lab_pin.sym} 8980 2000 0 0 {name=lmp47g lab=VCMG}
C {lab_pin.sym} 9020 2030 0 1 {name=lmp47d lab=VCMG}
C {lab_pin.sym} 9020 2000 0 1 {name=lmp47b lab=VCMR}
T {level shift, four units at 3 uA, well on its source as in MP48} 9060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10000 2000 0 0 {name=MN49 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10020 1970 0 1 {name=lmn49d lab=VCMG}
C {lab_pin.sym} 9980 2000 0 0 {name=lmn49g lab=VBN}
C {lab_pin.sym} 10020 2030 0 1 {name=lmn49s lab=VSS}
C {lab_pin.sym} 10020 2000 0 1 {name=lmn49b lab=VSS}
T {3 uA sink for MP47, one VBN diode unit} 10060 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 11000 2000 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 11000 1970 0 1 {name=lc4a lab=VCMG}
C {lab_pin.sym} 11000 2030 0 1 {name=lc4b lab=VSS}
T {0.2 pF, holds VCMG against the follower gate coupling} 11060 1920 0 0 0.2 0.2 {}
T {VCMI follower} 0 2550 0 0 0.4 0.4 {}
T {A pfet_01v8_lvt source follower copies VCMG plus its VSG onto VCMI, with its drain on VSS and its well on its source. The follower runs at four times the MP47 density, so VCMI sits a fixed share of an overdrive above VCMR, and both VSG follow the same copy current. The follower current comes from a cascoded copy, so VCMI follows neither VDD nor the follower drain.} 0 2620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=MP49 L=2 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=lmp49s lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=lmp49g lab=PGR}
C {lab_pin.sym} 20 2830 0 1 {name=lmp49d lab=VFA}
C {lab_pin.sym} 20 2800 0 1 {name=lmp49b lab=VDD}
T {nine 3 uA copies, 24 uA for the follower and 3 uA for MN56} 60 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2800 0 0 {name=MP50 L=2 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 1 {name=lmp50s lab=VFA}
C {lab_pin.sym} 980 2800 0 0 {name=lmp50g lab=PGC}
C {lab_pin.sym} 1020 2830 0 1 {name=lmp50d lab=VCMI}
C {lab_pin.sym} 1020 2800 0 1 {name=lmp50b lab=VDD}
T {cascode of MP49} 1060 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2800 0 0 {name=MP48 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 1 {name=lmp48s lab=VCMI}
C {lab_pin.sym} 1980 2800 0 0 {name=lmp48g lab=VCMG}
C {lab_pin.sym} 2020 2830 0 1 {name=lmp48d lab=VSS}
C {lab_pin.sym} 2020 2800 0 1 {name=lmp48b lab=VCMI}
T {follower, twice the MP47 width at eight times its current, sinks the array charge in both phases} 2060 2720 0 0 0.2 0.2 {}
T {VCML replica} 0 4750 0 0 0.4 0.4 {}
T {VCLR is the VGS of three VBN diode units plus the RL drop, so it follows VBN and the latch input threshold. MP51 shifts it down to VCLG at the density of MP52.} 0 4820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5000 0 0 {name=MP30 L=2 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=lmp30s lab=VDD}
C {lab_pin.sym} -20 5000 0 0 {name=lmp30g lab=PGR}
C {lab_pin.sym} 20 5030 0 1 {name=lmp30d lab=VCLR}
C {lab_pin.sym} 20 5000 0 1 {name=lmp30b lab=VDD}
T {three 3 uA copies, 6 uA for RL and 3 uA for MP51} 60 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 5000 0 0 {name=MP51 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 4970 0 1 {name=lmp51s lab=VCLR}
C {lab_pin.sym} 980 5000 0 0 {name=lmp51g lab=VCLG}
C {lab_pin.sym} 1020 5030 0 1 {name=lmp51d lab=VCLG}
C {lab_pin.sym} 1020 5000 0 1 {name=lmp51b lab=VDD}
T {level shift to VCLG, well on VDD as in MP52} 1060 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 5000 0 0 {name=MN50 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 4970 0 1 {name=lmn50d lab=VCLG}
C {lab_pin.sym} 1980 5000 0 0 {name=lmn50g lab=VBN}
C {lab_pin.sym} 2020 5030 0 1 {name=lmn50s lab=VSS}
C {lab_pin.sym} 2020 5000 0 1 {name=lmn50b lab=VSS}
T {3 uA sink for MP51, one VBN diode unit} 2060 4920 0 0 0.2 0.2 {}
T {VCML follower} 0 5550 0 0 0.4 0.4 {}
T {A flipped follower drives VCML. MP52 carries a fixed current, so VCML sits one VSG above VCLG, and MP53 sources whatever the latch strobe takes from the offset-storage plates, about 80 uA on average in pulses of a few hundred uA. An nfet follower cannot reach VCML from a gate below VDD at ss_cold. RX keeps XL fast so the local loop settles without ringing.} 0 5620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5800 0 0 {name=MP52 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=lmp52s lab=VCML}
C {lab_pin.sym} -20 5800 0 0 {name=lmp52g lab=VCLG}
C {lab_pin.sym} 20 5830 0 1 {name=lmp52d lab=XL}
C {lab_pin.sym} 20 5800 0 1 {name=lmp52b lab=VDD}
T {follower at twice the MP51 density, its drain drives the MP53 gate, well on VDD so its drain junction stays off in power-down} 60 5720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5800 0 0 {name=MN55 L=1 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 5770 0 1 {name=lmn55d lab=XL}
C {lab_pin.sym} 980 5800 0 0 {name=lmn55g lab=VBN}
C {lab_pin.sym} 1020 5830 0 1 {name=lmn55s lab=VSS}
C {lab_pin.sym} 1020 5800 0 1 {name=lmn55b lab=VSS}
T {eight VBN diode units, 24 uA for MP52 and RX} 1060 5720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 5800 0 0 {name=RX W=0.69 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 5770 0 1 {name=lrxp lab=VDD}
C {lab_pin.sym} 2000 5830 0 1 {name=lrxm lab=XL}
C {lab_pin.sym} 1980 5800 0 0 {name=lrxb lab=VSS}
T {97 kohm across the MP53 gate, sets the XL pole and turns MP53 off in power-down} 2060 5720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 5800 0 0 {name=MP53 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 5770 0 1 {name=lmp53s lab=VDD}
C {lab_pin.sym} 2980 5800 0 0 {name=lmp53g lab=XL}
C {lab_pin.sym} 3020 5830 0 1 {name=lmp53d lab=VCML}
C {lab_pin.sym} 3020 5800 0 1 {name=lmp53b lab=VDD}
T {output device, standard threshold so XL stays below VCML and MP52 saturated} 3060 5720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 5800 0 0 {name=MP54 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 5770 0 1 {name=lmp54s lab=VDD}
C {lab_pin.sym} 3980 5800 0 0 {name=lmp54g lab=PDN}
C {lab_pin.sym} 4020 5830 0 1 {name=lmp54d lab=VCLG}
C {lab_pin.sym} 4020 5800 0 1 {name=lmp54b lab=VDD}
T {lifts VCLG in power-down, else MP52 conducts from XL into the grounded VCML} 4060 5720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 2800 0 0 {name=MN59 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 1 {name=lmn59d lab=VDD}
C {lab_pin.sym} 2980 2800 0 0 {name=lmn59g lab=VCML}
C {lab_pin.sym} 3020 2830 0 1 {name=lmn59s lab=VCMI}
C {lab_pin.sym} 3020 2800 0 1 {name=lmn59b lab=VSS}
T {wake-up charger, lifts VCMI about 0.5 V below VCML at once and is off once the follower holds VCMI, which alone would take 0.5 us to charge C2} 3060 2720 0 0 0.2 0.2 {}
