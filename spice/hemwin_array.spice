* hemwin comparator array

.subckt hemwin_array VDD VSS VFB VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31

* quiet well for the input and tap switches (design review H3 and J2). The n-wells of the four
* pfet switches of every comparator draw only junction leakage, so a low-pass of the array supply can
* hold them: about 400 kohm and 1 pF, a time constant near 0.4 us, ten times the clock period. A
* 100 mV supply step then moves the wells by about 10 mV in the first clock period instead of 100 mV.
* res_high_po at W = 0.35 um (the narrowest, about 990 ohm per um at tt) in eight 50 um segments
XRW1 VDD VW1 VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRW2 VW1 VW2 VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRW3 VW2 VW3 VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRW4 VW3 VW4 VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRW5 VW4 VW5 VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRW6 VW5 VW6 VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRW7 VW6 VW7 VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRW8 VW7 VWELL VSS sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
* 22 um x 22 um MIM, 0.98 pF at tt; the 31 well islands add their own junction capacitance
XCW VWELL VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* comparators, one per tap
Xcmp1  VDD VSS VWELL VFB T1  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D1  hemwin_comparator
Xcmp2  VDD VSS VWELL VFB T2  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D2  hemwin_comparator
Xcmp3  VDD VSS VWELL VFB T3  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D3  hemwin_comparator
Xcmp4  VDD VSS VWELL VFB T4  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D4  hemwin_comparator
Xcmp5  VDD VSS VWELL VFB T5  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D5  hemwin_comparator
Xcmp6  VDD VSS VWELL VFB T6  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D6  hemwin_comparator
Xcmp7  VDD VSS VWELL VFB T7  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D7  hemwin_comparator
Xcmp8  VDD VSS VWELL VFB T8  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D8  hemwin_comparator
Xcmp9  VDD VSS VWELL VFB T9  VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D9  hemwin_comparator
Xcmp10 VDD VSS VWELL VFB T10 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D10 hemwin_comparator
Xcmp11 VDD VSS VWELL VFB T11 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D11 hemwin_comparator
Xcmp12 VDD VSS VWELL VFB T12 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D12 hemwin_comparator
Xcmp13 VDD VSS VWELL VFB T13 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D13 hemwin_comparator
Xcmp14 VDD VSS VWELL VFB T14 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D14 hemwin_comparator
Xcmp15 VDD VSS VWELL VFB T15 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D15 hemwin_comparator
Xcmp16 VDD VSS VWELL VFB T16 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D16 hemwin_comparator
Xcmp17 VDD VSS VWELL VFB T17 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D17 hemwin_comparator
Xcmp18 VDD VSS VWELL VFB T18 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D18 hemwin_comparator
Xcmp19 VDD VSS VWELL VFB T19 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D19 hemwin_comparator
Xcmp20 VDD VSS VWELL VFB T20 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D20 hemwin_comparator
Xcmp21 VDD VSS VWELL VFB T21 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D21 hemwin_comparator
Xcmp22 VDD VSS VWELL VFB T22 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D22 hemwin_comparator
Xcmp23 VDD VSS VWELL VFB T23 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D23 hemwin_comparator
Xcmp24 VDD VSS VWELL VFB T24 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D24 hemwin_comparator
Xcmp25 VDD VSS VWELL VFB T25 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D25 hemwin_comparator
Xcmp26 VDD VSS VWELL VFB T26 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D26 hemwin_comparator
Xcmp27 VDD VSS VWELL VFB T27 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D27 hemwin_comparator
Xcmp28 VDD VSS VWELL VFB T28 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D28 hemwin_comparator
Xcmp29 VDD VSS VWELL VFB T29 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D29 hemwin_comparator
Xcmp30 VDD VSS VWELL VFB T30 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D30 hemwin_comparator
Xcmp31 VDD VSS VWELL VFB T31 VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB D31 hemwin_comparator

* wire estimates
* A column of 31 comparators on a 12 um pitch is about 380 um tall. Each line that runs the
* whole column is taken as 380 um of metal 2 at 0.15 fF/um to substrate and its neighbours.
Cwire_p1   P1   VSS 57f
Cwire_p1b  P1B  VSS 57f
Cwire_p1e  P1E  VSS 57f
Cwire_p1eb P1EB VSS 57f
Cwire_p2   P2   VSS 57f
Cwire_p2b  P2B  VSS 57f
Cwire_lat  LAT  VSS 57f
Cwire_latb LATB VSS 57f
Cwire_pdb  PDB  VSS 57f
Cwire_vbn  VBN  VSS 57f
Cwire_vcmi VCMI VSS 57f
Cwire_vcml VCML VSS 57f
Cwire_vfb  VFB  VSS 57f

* Each tap runs about 30 um from the ladder to its comparator.
Cwire_t1  T1  VSS 4.5f
Cwire_t2  T2  VSS 4.5f
Cwire_t3  T3  VSS 4.5f
Cwire_t4  T4  VSS 4.5f
Cwire_t5  T5  VSS 4.5f
Cwire_t6  T6  VSS 4.5f
Cwire_t7  T7  VSS 4.5f
Cwire_t8  T8  VSS 4.5f
Cwire_t9  T9  VSS 4.5f
Cwire_t10 T10 VSS 4.5f
Cwire_t11 T11 VSS 4.5f
Cwire_t12 T12 VSS 4.5f
Cwire_t13 T13 VSS 4.5f
Cwire_t14 T14 VSS 4.5f
Cwire_t15 T15 VSS 4.5f
Cwire_t16 T16 VSS 4.5f
Cwire_t17 T17 VSS 4.5f
Cwire_t18 T18 VSS 4.5f
Cwire_t19 T19 VSS 4.5f
Cwire_t20 T20 VSS 4.5f
Cwire_t21 T21 VSS 4.5f
Cwire_t22 T22 VSS 4.5f
Cwire_t23 T23 VSS 4.5f
Cwire_t24 T24 VSS 4.5f
Cwire_t25 T25 VSS 4.5f
Cwire_t26 T26 VSS 4.5f
Cwire_t27 T27 VSS 4.5f
Cwire_t28 T28 VSS 4.5f
Cwire_t29 T29 VSS 4.5f
Cwire_t30 T30 VSS 4.5f
Cwire_t31 T31 VSS 4.5f

.ends
