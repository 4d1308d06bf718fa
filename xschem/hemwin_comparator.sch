v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hemwin comparator} -400 -700 0 0 0.6 0.6 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=VFB}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=TAP}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=VCMI}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=VCML}
C {ipin.sym} -400 10 0 0 {name=p8 lab=P1}
C {ipin.sym} -400 40 0 0 {name=p9 lab=P1B}
C {ipin.sym} -400 70 0 0 {name=p10 lab=P1E}
C {ipin.sym} -400 100 0 0 {name=p11 lab=P1EB}
C {ipin.sym} -400 130 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 160 0 0 {name=p13 lab=P2B}
C {ipin.sym} -400 190 0 0 {name=p14 lab=LAT}
C {ipin.sym} -400 220 0 0 {name=p15 lab=LATB}
C {ipin.sym} -400 250 0 0 {name=p16 lab=PDB}
C {opin.sym} 9400 -140 0 0 {name=p17 lab=D}
T {input switches} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l_MNS1_g lab=P1}
C {lab_pin.sym} 20 0 0 1 {name=l_MNS1_b lab=VSS}
T {low Vt, 1 um: each micron adds about 2.4 fF to the charge drawn from the tap every cycle, which bends the ladder; 27 kohm at 0.88 V at ss_cold} 220 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 140 0 0 {name=MPS1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l_MPS1_g lab=P1B}
C {lab_pin.sym} 20 140 0 1 {name=l_MPS1_b lab=VDD}
T {low Vt, 1 um: each micron adds about 2.4 fF to the charge drawn from the tap every cycle, which bends the ladder; 27 kohm at 0.88 V at ss_cold} 220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MNS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l_MNS2_g lab=P2}
C {lab_pin.sym} 20 280 0 1 {name=l_MNS2_b lab=VSS}
T {low Vt, equal to the VFB gate so both paths load the tap alike} 220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 420 0 0 {name=MPS2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l_MPS2_g lab=P2B}
C {lab_pin.sym} 20 420 0 1 {name=l_MPS2_b lab=VDD}
T {low Vt, equal to the VFB gate so both paths load the tap alike} 220 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=MNR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l_MNR1_g lab=P1}
C {lab_pin.sym} 20 560 0 1 {name=l_MNR1_b lab=VSS}
T {replica of the VFB gate, tap on both phases} 220 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MPR1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l_MPR1_g lab=P1B}
C {lab_pin.sym} 20 700 0 1 {name=l_MPR1_b lab=VDD}
T {replica of the VFB gate, tap on both phases} 220 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=MNR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l_MNR2_g lab=P2}
C {lab_pin.sym} 20 840 0 1 {name=l_MNR2_b lab=VSS}
T {replica of the tap gate} 220 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 980 0 0 {name=MPR2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 980 0 0 {name=l_MPR2_g lab=P2B}
C {lab_pin.sym} 20 980 0 1 {name=l_MPR2_b lab=VDD}
T {replica of the tap gate} 220 970 0 0 0.2 0.2 {}
N -400 -140 100 -140 {lab=VFB}
N 100 -140 100 70 {lab=VFB}
N 20 30 20 70 {lab=VFB}
N 20 70 20 110 {lab=VFB}
N 20 70 100 70 {lab=VFB}
N -400 -110 130 -110 {lab=TAP}
N 130 -110 130 350 {lab=TAP}
N 130 350 130 630 {lab=TAP}
N 130 630 130 910 {lab=TAP}
N 20 310 20 350 {lab=TAP}
N 20 350 20 390 {lab=TAP}
N 20 350 130 350 {lab=TAP}
N 20 590 20 630 {lab=TAP}
N 20 630 20 670 {lab=TAP}
N 20 630 130 630 {lab=TAP}
N 20 870 20 910 {lab=TAP}
N 20 910 20 950 {lab=TAP}
N 20 910 130 910 {lab=TAP}
N 20 -30 160 -30 {lab=BS}
N 20 170 20 210 {lab=BS}
N 20 210 20 250 {lab=BS}
N 20 210 160 210 {lab=BS}
N 20 450 160 450 {lab=BS}
N 160 -30 160 60 {lab=BS}
N 160 60 160 210 {lab=BS}
N 160 210 160 450 {lab=BS}
N 160 60 1100 60 {lab=BS}
N 1100 60 1100 30 {lab=BS}
N 20 530 160 530 {lab=BR}
N 20 730 20 770 {lab=BR}
N 20 770 20 810 {lab=BR}
N 20 770 160 770 {lab=BR}
N 20 1010 160 1010 {lab=BR}
N 160 530 160 600 {lab=BR}
N 160 600 160 770 {lab=BR}
N 160 770 160 1010 {lab=BR}
N 160 600 1100 600 {lab=BR}
N 1100 600 1100 570 {lab=BR}
C {lab_wire.sym} 1100 60 0 0 {name=w_BS lab=BS}
C {lab_wire.sym} 1100 600 0 0 {name=w_BR lab=BR}
T {sampling capacitors} 1100 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CS model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {about 64 fF, bottom plate on the driven side. Smaller than 90 fF, so VFB recovers sooner after a jump, with kT/C still in the noise budget.} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 540 0 0 {name=CR model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {equal to CS so feed-through and supply steps are common mode} 1160 530 0 0 0.2 0.2 {}
N 1100 -30 1100 -60 {lab=INP}
N 1100 -60 2300 -60 {lab=INP}
N 1100 510 1100 480 {lab=INM}
N 1100 480 2300 480 {lab=INM}
C {lab_wire.sym} 1100 -60 0 0 {name=w_INP lab=INP}
C {lab_wire.sym} 1100 480 0 0 {name=w_INM lab=INM}
T {auto-zero switches} 2200 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=MNZ1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l_MNZ1_g lab=P1E}
C {lab_pin.sym} 2220 0 0 1 {name=l_MNZ1_b lab=VSS}
C {lab_pin.sym} 2220 30 0 1 {name=l_MNZ1_s lab=VCMI}
T {balanced low Vt gate at 0.84 um, the smallest with a half-width dummy. A 3 um gate kicked the shared VFB pin and put most codes one too low.} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 140 0 0 {name=MPZ1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 140 0 0 {name=l_MPZ1_g lab=P1EB}
C {lab_pin.sym} 2220 140 0 1 {name=l_MPZ1_b lab=VDD}
C {lab_pin.sym} 2220 110 0 1 {name=l_MPZ1_s lab=VCMI}
T {balanced low Vt gate at 0.84 um, the smallest with a half-width dummy. A 3 um gate kicked the shared VFB pin and put most codes one too low.} 2360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 280 0 0 {name=MNZ1D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 280 0 0 {name=l_MNZ1D_g lab=P1EB}
C {lab_pin.sym} 2220 280 0 1 {name=l_MNZ1D_b lab=VSS}
T {half-width dummy takes the channel charge back} 2360 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 420 0 0 {name=MPZ1D L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 420 0 0 {name=l_MPZ1D_g lab=P1E}
C {lab_pin.sym} 2220 420 0 1 {name=l_MPZ1D_b lab=VDD}
T {half-width dummy takes the channel charge back} 2360 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 560 0 0 {name=MNZ2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 560 0 0 {name=l_MNZ2_g lab=P1E}
C {lab_pin.sym} 2220 560 0 1 {name=l_MNZ2_b lab=VSS}
C {lab_pin.sym} 2220 590 0 1 {name=l_MNZ2_s lab=VCMI}
T {equal to the signal side} 2360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 700 0 0 {name=MPZ2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 700 0 0 {name=l_MPZ2_g lab=P1EB}
C {lab_pin.sym} 2220 700 0 1 {name=l_MPZ2_b lab=VDD}
C {lab_pin.sym} 2220 670 0 1 {name=l_MPZ2_s lab=VCMI}
T {equal to the signal side} 2360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 840 0 0 {name=MNZ2D L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 840 0 0 {name=l_MNZ2D_g lab=P1EB}
C {lab_pin.sym} 2220 840 0 1 {name=l_MNZ2D_b lab=VSS}
T {equal to the signal side dummy} 2360 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 980 0 0 {name=MPZ2D L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 980 0 0 {name=l_MPZ2D_g lab=P1E}
C {lab_pin.sym} 2220 980 0 1 {name=l_MPZ2D_b lab=VDD}
T {equal to the signal side dummy} 2360 970 0 0 0.2 0.2 {}
N 2300 -60 2300 -30 {lab=INP}
N 2220 -30 2300 -30 {lab=INP}
N 2300 -30 2300 170 {lab=INP}
N 2220 170 2300 170 {lab=INP}
N 2300 170 2300 250 {lab=INP}
N 2220 250 2300 250 {lab=INP}
N 2300 250 2300 310 {lab=INP}
N 2220 310 2300 310 {lab=INP}
N 2300 310 2300 390 {lab=INP}
N 2220 390 2300 390 {lab=INP}
N 2300 390 2300 450 {lab=INP}
N 2220 450 2300 450 {lab=INP}
N 2300 -60 3160 -60 {lab=INP}
N 3160 -60 3160 420 {lab=INP}
N 3160 420 3280 420 {lab=INP}
N 2300 480 2300 530 {lab=INM}
N 2220 530 2300 530 {lab=INM}
N 2300 530 2300 730 {lab=INM}
N 2220 730 2300 730 {lab=INM}
N 2300 730 2300 760 {lab=INM}
N 2300 760 2300 810 {lab=INM}
N 2220 810 2300 810 {lab=INM}
N 2300 810 2300 870 {lab=INM}
N 2220 870 2300 870 {lab=INM}
N 2300 870 2300 950 {lab=INM}
N 2220 950 2300 950 {lab=INM}
N 2300 950 2300 1010 {lab=INM}
N 2220 1010 2300 1010 {lab=INM}
N 2300 760 3190 760 {lab=INM}
N 3190 760 3190 700 {lab=INM}
N 3190 700 3280 700 {lab=INM}
T {preamplifier} 3160 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MP5 L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l_MP5_g lab=PDB}
C {lab_pin.sym} 3320 0 0 1 {name=l_MP5_b lab=VDD}
T {holds OUTA at VDD in power-down, else the diode load charges it in weak inversion for microseconds; L=0.18 against leakage} 3480 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 140 0 0 {name=M3 L=1.4 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 110 0 1 {name=l_M3_s lab=VDD}
C {lab_pin.sym} 3320 140 0 1 {name=l_M3_b lab=VDD}
T {low Vt diode, carries two thirds of the branch current and sets the common mode} 3480 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 280 0 0 {name=M6 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 250 0 1 {name=l_M6_s lab=VDD}
C {lab_pin.sym} 3320 280 0 1 {name=l_M6_b lab=VDD}
T {cross-coupled beside the diode, a quarter of its width, lifts the gain to 4.6 to 5.9; its gate sits at the diode voltage, so it follows VDD} 3480 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 420 0 0 {name=M1 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 420 0 1 {name=l_M1_b lab=VSS}
T {2 um near weak inversion for gm/I; its gate in series with CS is part of the tap charge, so it stays small; its offset is stored} 3480 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 560 0 0 {name=M5 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 560 0 0 {name=l_M5_g lab=VBN}
C {lab_pin.sym} 3320 590 0 1 {name=l_M5_s lab=VSS}
C {lab_pin.sym} 3320 560 0 1 {name=l_M5_b lab=VSS}
T {3.5 times the W=1 L=1 bias diode gives 10.5 uA. At 12 uA the active power was 1.56 mW.} 3480 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 700 0 0 {name=M2 L=0.25 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 700 0 1 {name=l_M2_b lab=VSS}
T {equal to M1} 3480 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 840 0 0 {name=M7 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 810 0 1 {name=l_M7_s lab=VDD}
C {lab_pin.sym} 3320 840 0 1 {name=l_M7_b lab=VDD}
T {equal to M6} 3480 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 980 0 0 {name=M4 L=1.4 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 950 0 1 {name=l_M4_s lab=VDD}
C {lab_pin.sym} 3320 980 0 1 {name=l_M4_b lab=VDD}
T {equal to M3} 3480 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1120 0 0 {name=MP6 L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 1090 0 1 {name=l_MP6_s lab=VDD}
C {lab_pin.sym} 3280 1120 0 0 {name=l_MP6_g lab=PDB}
C {lab_pin.sym} 3320 1120 0 1 {name=l_MP6_b lab=VDD}
T {equal to MP5} 3480 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 1260 0 0 {name=ME1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3280 1260 0 0 {name=l_ME1_g lab=EQ}
C {lab_pin.sym} 3320 1260 0 1 {name=l_ME1_b lab=VSS}
T {one symmetric equalizer, 4 um clears a full decision within the pulse} 3480 1250 0 0 0.2 0.2 {}
N 3320 30 3400 30 {lab=OUTA}
N 3320 170 3400 170 {lab=OUTA}
N 3320 310 3320 350 {lab=OUTA}
N 3320 350 3320 390 {lab=OUTA}
N 3320 350 3400 350 {lab=OUTA}
N 3320 1230 3400 1230 {lab=OUTA}
N 3280 140 3240 140 {lab=OUTA}
N 3240 140 3240 200 {lab=OUTA}
N 3240 200 3240 840 {lab=OUTA}
N 3240 840 3280 840 {lab=OUTA}
N 3240 200 3400 200 {lab=OUTA}
N 3400 -100 3400 30 {lab=OUTA}
N 3400 30 3400 170 {lab=OUTA}
N 3400 170 3400 200 {lab=OUTA}
N 3400 200 3400 350 {lab=OUTA}
N 3400 350 3400 1230 {lab=OUTA}
N 3400 -100 5540 -100 {lab=OUTA}
N 3320 670 3430 670 {lab=OUTB}
N 3320 870 3430 870 {lab=OUTB}
N 3320 1010 3430 1010 {lab=OUTB}
N 3320 1150 3430 1150 {lab=OUTB}
N 3320 1290 3430 1290 {lab=OUTB}
N 3280 280 3210 280 {lab=OUTB}
N 3210 280 3210 980 {lab=OUTB}
N 3210 980 3280 980 {lab=OUTB}
N 3210 980 3210 1050 {lab=OUTB}
N 3210 1050 3430 1050 {lab=OUTB}
N 3430 670 3430 870 {lab=OUTB}
N 3430 870 3430 1010 {lab=OUTB}
N 3430 1010 3430 1050 {lab=OUTB}
N 3430 1050 3430 1150 {lab=OUTB}
N 3430 1150 3430 1290 {lab=OUTB}
N 3430 1290 3430 1360 {lab=OUTB}
N 3430 1360 5500 1360 {lab=OUTB}
N 3320 450 3320 490 {lab=TAILN}
N 3320 490 3320 530 {lab=TAILN}
N 3320 490 3370 490 {lab=TAILN}
N 3370 490 3370 730 {lab=TAILN}
N 3370 730 3320 730 {lab=TAILN}
C {lab_wire.sym} 3400 -100 0 0 {name=w_OUTA lab=OUTA}
C {lab_wire.sym} 3430 1360 0 0 {name=w_OUTB lab=OUTB}
C {lab_wire.sym} 3370 490 0 0 {name=w_TAILN lab=TAILN}
T {equalizer delay} 4500 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MD1 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l_MD1_d lab=DL1}
C {lab_pin.sym} 4480 0 0 0 {name=l_MD1_g lab=P1E}
C {lab_pin.sym} 4520 30 0 1 {name=l_MD1_s lab=VSS}
C {lab_pin.sym} 4520 0 0 1 {name=l_MD1_b lab=VSS}
T {long channel sets the pulse, 2 to 5 ns over corners} 4600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 140 0 0 {name=MD2 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 110 0 1 {name=l_MD2_s lab=VDD}
C {lab_pin.sym} 4480 140 0 0 {name=l_MD2_g lab=P1E}
C {lab_pin.sym} 4520 170 0 1 {name=l_MD2_d lab=DL1}
C {lab_pin.sym} 4520 140 0 1 {name=l_MD2_b lab=VDD}
T {long channel sets the pulse} 4600 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 280 0 0 {name=MD3 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 250 0 1 {name=l_MD3_d lab=DL2}
C {lab_pin.sym} 4480 280 0 0 {name=l_MD3_g lab=DL1}
C {lab_pin.sym} 4520 310 0 1 {name=l_MD3_s lab=VSS}
C {lab_pin.sym} 4520 280 0 1 {name=l_MD3_b lab=VSS}
T {long channel sets the pulse} 4600 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 420 0 0 {name=MD4 L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 390 0 1 {name=l_MD4_s lab=VDD}
C {lab_pin.sym} 4480 420 0 0 {name=l_MD4_g lab=DL1}
C {lab_pin.sym} 4520 450 0 1 {name=l_MD4_d lab=DL2}
C {lab_pin.sym} 4520 420 0 1 {name=l_MD4_b lab=VDD}
T {long channel sets the pulse} 4600 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 560 0 0 {name=MD5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 530 0 1 {name=l_MD5_d lab=EQ}
C {lab_pin.sym} 4480 560 0 0 {name=l_MD5_g lab=P1EB}
C {lab_pin.sym} 4520 590 0 1 {name=l_MD5_s lab=VSS}
C {lab_pin.sym} 4520 560 0 1 {name=l_MD5_b lab=VSS}
T {pulse NOR, minimum, drives one gate} 4600 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 700 0 0 {name=MD6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 670 0 1 {name=l_MD6_d lab=EQ}
C {lab_pin.sym} 4480 700 0 0 {name=l_MD6_g lab=DL2}
C {lab_pin.sym} 4520 730 0 1 {name=l_MD6_s lab=VSS}
C {lab_pin.sym} 4520 700 0 1 {name=l_MD6_b lab=VSS}
T {pulse NOR, ends the pulse after two delays} 4600 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 840 0 0 {name=MD7 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 810 0 1 {name=l_MD7_s lab=VDD}
C {lab_pin.sym} 4480 840 0 0 {name=l_MD7_g lab=P1EB}
C {lab_pin.sym} 4520 840 0 1 {name=l_MD7_b lab=VDD}
T {pulse NOR, series pull-up at twice the width, L=0.18 holds VDD in power-down with little leakage} 4600 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 980 0 0 {name=MD8 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 980 0 0 {name=l_MD8_g lab=DL2}
C {lab_pin.sym} 4520 1010 0 1 {name=l_MD8_d lab=EQ}
C {lab_pin.sym} 4520 980 0 1 {name=l_MD8_b lab=VDD}
T {pulse NOR, series pull-up, L=0.18 against leakage} 4600 970 0 0 0.2 0.2 {}
N 4520 870 4520 910 {lab=EQN}
N 4520 910 4520 950 {lab=EQN}
C {lab_wire.sym} 4520 910 0 0 {name=w_EQN lab=EQN}
T {offset storage} 5500 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5620 0 0 0 {name=COSA model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {about 65 fF, output time constant near 4 ns at a gain of 6} 5760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 140 0 0 {name=MNZ3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 140 0 0 {name=l_MNZ3_g lab=P1E}
C {lab_pin.sym} 5620 140 0 1 {name=l_MNZ3_b lab=VSS}
C {lab_pin.sym} 5620 170 0 1 {name=l_MNZ3_s lab=VCML}
T {balanced low Vt gate, 2 um, released by P1E with the inputs} 5760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 280 0 0 {name=MPZ3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 280 0 0 {name=l_MPZ3_g lab=P1EB}
C {lab_pin.sym} 5620 280 0 1 {name=l_MPZ3_b lab=VDD}
C {lab_pin.sym} 5620 250 0 1 {name=l_MPZ3_s lab=VCML}
T {balanced low Vt gate, 2 um, released by P1E with the inputs} 5760 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 420 0 0 {name=MNZ3D L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 420 0 0 {name=l_MNZ3D_g lab=P1EB}
C {lab_pin.sym} 5620 420 0 1 {name=l_MNZ3D_b lab=VSS}
T {half-width dummy} 5760 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 560 0 0 {name=MPZ3D L=0.35 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 560 0 0 {name=l_MPZ3D_g lab=P1E}
C {lab_pin.sym} 5620 560 0 1 {name=l_MPZ3D_b lab=VDD}
T {half-width dummy} 5760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5620 700 0 0 {name=COSB model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {equal to COSA} 5760 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 840 0 0 {name=MNZ4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 840 0 0 {name=l_MNZ4_g lab=P1E}
C {lab_pin.sym} 5620 840 0 1 {name=l_MNZ4_b lab=VSS}
C {lab_pin.sym} 5620 870 0 1 {name=l_MNZ4_s lab=VCML}
T {equal to the signal side} 5760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 980 0 0 {name=MPZ4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 980 0 0 {name=l_MPZ4_g lab=P1EB}
C {lab_pin.sym} 5620 980 0 1 {name=l_MPZ4_b lab=VDD}
C {lab_pin.sym} 5620 950 0 1 {name=l_MPZ4_s lab=VCML}
T {equal to the signal side} 5760 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 1120 0 0 {name=MNZ4D L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 1120 0 0 {name=l_MNZ4D_g lab=P1EB}
C {lab_pin.sym} 5620 1120 0 1 {name=l_MNZ4D_b lab=VSS}
T {half-width dummy} 5760 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 1260 0 0 {name=MPZ4D L=0.35 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5580 1260 0 0 {name=l_MPZ4D_g lab=P1E}
C {lab_pin.sym} 5620 1260 0 1 {name=l_MPZ4D_b lab=VDD}
T {half-width dummy} 5760 1250 0 0 0.2 0.2 {}
N 5540 -100 5540 60 {lab=OUTA}
N 5540 60 5620 60 {lab=OUTA}
N 5620 60 5620 30 {lab=OUTA}
N 5500 1360 5500 760 {lab=OUTB}
N 5500 760 5620 760 {lab=OUTB}
N 5620 760 5620 730 {lab=OUTB}
N 5620 -30 5700 -30 {lab=LA}
N 5620 110 5700 110 {lab=LA}
N 5620 310 5700 310 {lab=LA}
N 5620 390 5700 390 {lab=LA}
N 5620 450 5700 450 {lab=LA}
N 5620 530 5700 530 {lab=LA}
N 5620 590 5700 590 {lab=LA}
N 5700 -140 5700 -30 {lab=LA}
N 5700 -30 5700 110 {lab=LA}
N 5700 110 5700 310 {lab=LA}
N 5700 310 5700 390 {lab=LA}
N 5700 390 5700 450 {lab=LA}
N 5700 450 5700 530 {lab=LA}
N 5700 530 5700 590 {lab=LA}
N 5700 -140 6780 -140 {lab=LA}
N 5620 670 5700 670 {lab=LB}
N 5620 810 5700 810 {lab=LB}
N 5620 1010 5700 1010 {lab=LB}
N 5620 1090 5700 1090 {lab=LB}
N 5620 1150 5700 1150 {lab=LB}
N 5620 1230 5700 1230 {lab=LB}
N 5620 1290 5700 1290 {lab=LB}
N 5700 670 5700 810 {lab=LB}
N 5700 810 5700 1010 {lab=LB}
N 5700 1010 5700 1090 {lab=LB}
N 5700 1090 5700 1150 {lab=LB}
N 5700 1150 5700 1230 {lab=LB}
N 5700 1230 5700 1290 {lab=LB}
N 5700 1290 5700 1420 {lab=LB}
N 5700 1420 6810 1420 {lab=LB}
C {lab_wire.sym} 5700 -140 0 0 {name=w_LA lab=LA}
C {lab_wire.sym} 5700 1420 0 0 {name=w_LB lab=LB}
T {power-down hold} 6700 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 6700 0 0 0 {name=MQ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6720 -30 0 1 {name=l_MQ1_d lab=PDL}
C {lab_pin.sym} 6680 0 0 0 {name=l_MQ1_g lab=PDB}
C {lab_pin.sym} 6720 30 0 1 {name=l_MQ1_s lab=VSS}
C {lab_pin.sym} 6720 0 0 1 {name=l_MQ1_b lab=VSS}
T {local inverter, makes the active-high PD from PDB} 6860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6700 140 0 0 {name=MQ2 L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6720 110 0 1 {name=l_MQ2_s lab=VDD}
C {lab_pin.sym} 6680 140 0 0 {name=l_MQ2_g lab=PDB}
C {lab_pin.sym} 6720 170 0 1 {name=l_MQ2_d lab=PDL}
C {lab_pin.sym} 6720 140 0 1 {name=l_MQ2_b lab=VDD}
T {local inverter, L=0.18 against leakage} 6860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6700 280 0 0 {name=MQ3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6680 280 0 0 {name=l_MQ3_g lab=PDL}
C {lab_pin.sym} 6720 310 0 1 {name=l_MQ3_s lab=VSS}
C {lab_pin.sym} 6720 280 0 1 {name=l_MQ3_b lab=VSS}
T {holds LA low in power-down, so COSA stops discharging into the held OUTA; L=0.5 keeps its leakage off LA in operation} 6860 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6700 420 0 0 {name=MQ4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6680 420 0 0 {name=l_MQ4_g lab=PDL}
C {lab_pin.sym} 6720 450 0 1 {name=l_MQ4_s lab=VSS}
C {lab_pin.sym} 6720 420 0 1 {name=l_MQ4_b lab=VSS}
T {equal to MQ3} 6860 410 0 0 0.2 0.2 {}
N 6780 -140 6780 250 {lab=LA}
N 6720 250 6780 250 {lab=LA}
N 6780 -140 7640 -140 {lab=LA}
N 6810 1420 6810 390 {lab=LB}
N 6720 390 6810 390 {lab=LB}
N 6810 1420 7670 1420 {lab=LB}
T {latch} 7600 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 0 0 0 {name=MR5 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 -30 0 1 {name=l_MR5_s lab=VDD}
C {lab_pin.sym} 7780 0 0 0 {name=l_MR5_g lab=P1EB}
C {lab_pin.sym} 7820 0 0 1 {name=l_MR5_b lab=VDD}
T {resets while P1E holds the inputs, so the reset kick is not stored} 8020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 140 0 0 {name=MR1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 110 0 1 {name=l_MR1_s lab=VDD}
C {lab_pin.sym} 7780 140 0 0 {name=l_MR1_g lab=LAT}
C {lab_pin.sym} 7820 140 0 1 {name=l_MR1_b lab=VDD}
T {reset to VDD while LAT is low} 8020 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 280 0 0 {name=ML5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 250 0 1 {name=l_ML5_s lab=VDD}
C {lab_pin.sym} 7820 280 0 1 {name=l_ML5_b lab=VDD}
T {low Vt, balances the n side for tau_r} 8020 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7800 420 0 0 {name=ML3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 420 0 1 {name=l_ML3_b lab=VSS}
T {low Vt, regenerates at 1.62 V and -40 C, four times the minimum area for its share of the offset} 8020 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 560 0 0 {name=MR3 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 530 0 1 {name=l_MR3_s lab=VDD}
C {lab_pin.sym} 7780 560 0 0 {name=l_MR3_g lab=LAT}
C {lab_pin.sym} 7820 560 0 1 {name=l_MR3_b lab=VDD}
T {resets the inner node, no memory} 8020 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 700 0 0 {name=MR7 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 670 0 1 {name=l_MR7_s lab=VDD}
C {lab_pin.sym} 7780 700 0 0 {name=l_MR7_g lab=P1EB}
C {lab_pin.sym} 7820 700 0 1 {name=l_MR7_b lab=VDD}
T {equal to MR5} 8020 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 840 0 0 {name=ML1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 840 0 1 {name=l_ML1_b lab=VSS}
T {large area, its mismatch is divided by the preamplifier alone} 8020 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 980 0 0 {name=ML0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7780 980 0 0 {name=l_ML0_g lab=LAT}
C {lab_pin.sym} 7820 980 0 1 {name=l_ML0_b lab=VSS}
T {strobe, wide for a fast start} 8020 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 1120 0 0 {name=ML7 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7780 1120 0 0 {name=l_ML7_g lab=P1EB}
C {lab_pin.sym} 7820 1150 0 1 {name=l_ML7_s lab=VSS}
C {lab_pin.sym} 7820 1120 0 1 {name=l_ML7_b lab=VSS}
T {ends the evaluation when P1E rises} 8020 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7800 1260 0 0 {name=ML2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 1260 0 1 {name=l_ML2_b lab=VSS}
T {equal to ML1} 8020 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 1400 0 0 {name=MR4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 1370 0 1 {name=l_MR4_s lab=VDD}
C {lab_pin.sym} 7780 1400 0 0 {name=l_MR4_g lab=LAT}
C {lab_pin.sym} 7820 1400 0 1 {name=l_MR4_b lab=VDD}
T {resets the inner node, no memory} 8020 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 1540 0 0 {name=MR8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 1510 0 1 {name=l_MR8_s lab=VDD}
C {lab_pin.sym} 7780 1540 0 0 {name=l_MR8_g lab=P1EB}
C {lab_pin.sym} 7820 1540 0 1 {name=l_MR8_b lab=VDD}
T {equal to MR5} 8020 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 1680 0 0 {name=ML6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 1650 0 1 {name=l_ML6_s lab=VDD}
C {lab_pin.sym} 7820 1680 0 1 {name=l_ML6_b lab=VDD}
T {equal to ML5} 8020 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7800 1820 0 0 {name=ML4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 1820 0 1 {name=l_ML4_b lab=VSS}
T {equal to ML3} 8020 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 1960 0 0 {name=MR2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 1930 0 1 {name=l_MR2_s lab=VDD}
C {lab_pin.sym} 7780 1960 0 0 {name=l_MR2_g lab=LAT}
C {lab_pin.sym} 7820 1960 0 1 {name=l_MR2_b lab=VDD}
T {reset to VDD while LAT is low} 8020 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 2100 0 0 {name=MR6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7820 2070 0 1 {name=l_MR6_s lab=VDD}
C {lab_pin.sym} 7780 2100 0 0 {name=l_MR6_g lab=P1EB}
C {lab_pin.sym} 7820 2100 0 1 {name=l_MR6_b lab=VDD}
T {equal to MR5} 8020 2090 0 0 0.2 0.2 {}
N 7640 -140 7640 840 {lab=LA}
N 7640 840 7780 840 {lab=LA}
N 7670 1420 7670 1260 {lab=LB}
N 7670 1260 7780 1260 {lab=LB}
N 7820 30 7900 30 {lab=OA}
N 7820 170 7900 170 {lab=OA}
N 7820 310 7820 350 {lab=OA}
N 7820 350 7820 390 {lab=OA}
N 7820 350 7900 350 {lab=OA}
N 7900 -60 7900 30 {lab=OA}
N 7900 30 7900 170 {lab=OA}
N 7900 170 7900 350 {lab=OA}
N 7900 350 7900 1610 {lab=OA}
N 7740 1610 7900 1610 {lab=OA}
N 7740 1610 7740 1680 {lab=OA}
N 7740 1680 7780 1680 {lab=OA}
N 7740 1680 7740 1820 {lab=OA}
N 7740 1820 7780 1820 {lab=OA}
N 7900 -60 8840 -60 {lab=OA}
N 7780 280 7740 280 {lab=OB}
N 7740 210 7740 280 {lab=OB}
N 7740 280 7740 420 {lab=OB}
N 7740 420 7780 420 {lab=OB}
N 7740 210 7960 210 {lab=OB}
N 7820 1710 7820 1750 {lab=OB}
N 7820 1750 7820 1790 {lab=OB}
N 7820 1750 7960 1750 {lab=OB}
N 7820 1990 7960 1990 {lab=OB}
N 7820 2130 7960 2130 {lab=OB}
N 7960 210 7960 1750 {lab=OB}
N 7960 1750 7960 1990 {lab=OB}
N 7960 1990 7960 2130 {lab=OB}
N 7960 2130 7960 2200 {lab=OB}
N 7960 2200 8860 2200 {lab=OB}
N 7820 450 7940 450 {lab=XA}
N 7820 590 7940 590 {lab=XA}
N 7820 730 7820 770 {lab=XA}
N 7820 770 7820 810 {lab=XA}
N 7820 770 7940 770 {lab=XA}
N 7940 450 7940 590 {lab=XA}
N 7940 590 7940 770 {lab=XA}
N 7820 870 7820 910 {lab=LT}
N 7820 910 7820 950 {lab=LT}
N 7820 910 7860 910 {lab=LT}
N 7860 910 7860 1290 {lab=LT}
N 7820 1290 7860 1290 {lab=LT}
N 7820 1010 7820 1050 {lab=LS}
N 7820 1050 7820 1090 {lab=LS}
N 7820 1230 7940 1230 {lab=XB}
N 7820 1430 7940 1430 {lab=XB}
N 7820 1570 7940 1570 {lab=XB}
N 7820 1850 7940 1850 {lab=XB}
N 7940 1230 7940 1430 {lab=XB}
N 7940 1430 7940 1570 {lab=XB}
N 7940 1570 7940 1850 {lab=XB}
C {lab_wire.sym} 7900 -60 0 0 {name=w_OA lab=OA}
C {lab_wire.sym} 7960 2200 0 0 {name=w_OB lab=OB}
C {lab_wire.sym} 7940 450 0 0 {name=w_XA lab=XA}
C {lab_wire.sym} 7940 1230 0 0 {name=w_XB lab=XB}
C {lab_wire.sym} 7860 1290 0 0 {name=w_LT lab=LT}
C {lab_wire.sym} 7820 1050 0 0 {name=w_LS lab=LS}
T {decision hold} 8840 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 0 0 0 {name=MS3 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l_MS3_s lab=VDD}
C {lab_pin.sym} 9020 0 0 1 {name=l_MS3_b lab=VDD}
T {set NAND, L=0.18 because the short pfet leaks with VDD across it in power-down} 9200 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 140 0 0 {name=MS4 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 110 0 1 {name=l_MS4_s lab=VDD}
C {lab_pin.sym} 9020 140 0 1 {name=l_MS4_b lab=VDD}
T {set NAND} 9200 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 280 0 0 {name=MS2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 280 0 1 {name=l_MS2_b lab=VSS}
T {set NAND} 9200 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 420 0 0 {name=MS1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 450 0 1 {name=l_MS1_s lab=VSS}
C {lab_pin.sym} 9020 420 0 1 {name=l_MS1_b lab=VSS}
T {set NAND, OA low means VFB above TAP, at the stack foot so its load does not follow D} 9200 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 600 0 0 {name=MS8 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 570 0 1 {name=l_MS8_s lab=VDD}
C {lab_pin.sym} 9020 600 0 1 {name=l_MS8_b lab=VDD}
T {reset NAND} 9200 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 740 0 0 {name=MS9 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 710 0 1 {name=l_MS9_s lab=VDD}
C {lab_pin.sym} 9020 740 0 1 {name=l_MS9_b lab=VDD}
T {reset NAND} 9200 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 880 0 0 {name=MS10 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 850 0 1 {name=l_MS10_s lab=VDD}
C {lab_pin.sym} 8980 880 0 0 {name=l_MS10_g lab=PDB}
C {lab_pin.sym} 9020 880 0 1 {name=l_MS10_b lab=VDD}
T {reset NAND} 9200 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1020 0 0 {name=MS7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8980 1020 0 0 {name=l_MS7_g lab=PDB}
C {lab_pin.sym} 9020 1020 0 1 {name=l_MS7_b lab=VSS}
T {PDB low holds DB high and D low} 9200 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1160 0 0 {name=MS6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 1160 0 1 {name=l_MS6_b lab=VSS}
T {reset NAND} 9200 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 1300 0 0 {name=MS5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9020 1330 0 1 {name=l_MS5_s lab=VSS}
C {lab_pin.sym} 9020 1300 0 1 {name=l_MS5_b lab=VSS}
T {reset NAND, loads OB exactly as MS1 loads OA} 9200 1290 0 0 0.2 0.2 {}
N 8840 -60 8840 0 {lab=OA}
N 8840 0 8840 420 {lab=OA}
N 8840 0 8980 0 {lab=OA}
N 8840 420 8980 420 {lab=OA}
N 8860 2200 8860 1300 {lab=OB}
N 8860 1300 8860 600 {lab=OB}
N 8860 600 8980 600 {lab=OB}
N 8860 1300 8980 1300 {lab=OB}
N 9020 30 9100 30 {lab=D}
N 9020 170 9020 210 {lab=D}
N 9020 210 9020 250 {lab=D}
N 9020 210 9100 210 {lab=D}
N 9100 -140 9100 30 {lab=D}
N 9100 30 9100 210 {lab=D}
N 9100 210 9100 510 {lab=D}
N 9100 510 8900 510 {lab=D}
N 8900 510 8900 740 {lab=D}
N 8900 740 8900 1160 {lab=D}
N 8900 740 8980 740 {lab=D}
N 8900 1160 8980 1160 {lab=D}
N 9100 -140 9400 -140 {lab=D}
N 9020 630 9130 630 {lab=DB}
N 9020 770 9130 770 {lab=DB}
N 9020 910 9020 950 {lab=DB}
N 9020 950 9020 990 {lab=DB}
N 9020 950 9130 950 {lab=DB}
N 9130 70 9130 630 {lab=DB}
N 9130 630 9130 770 {lab=DB}
N 9130 770 9130 950 {lab=DB}
N 9130 70 8920 70 {lab=DB}
N 8920 70 8920 140 {lab=DB}
N 8920 140 8920 280 {lab=DB}
N 8920 140 8980 140 {lab=DB}
N 8920 280 8980 280 {lab=DB}
N 9020 310 9020 350 {lab=SM1}
N 9020 350 9020 390 {lab=SM1}
N 9020 1050 9020 1090 {lab=SM3}
N 9020 1090 9020 1130 {lab=SM3}
N 9020 1190 9020 1230 {lab=SM2}
N 9020 1230 9020 1270 {lab=SM2}
C {lab_wire.sym} 8920 70 0 0 {name=w_DB lab=DB}
C {lab_wire.sym} 9020 350 0 0 {name=w_SM1 lab=SM1}
C {lab_wire.sym} 9020 1090 0 0 {name=w_SM3 lab=SM3}
C {lab_wire.sym} 9020 1230 0 0 {name=w_SM2 lab=SM2}
