* hemwin top level

* One supply pin for each block, so that a bench can measure each block's current.
.subckt hemwin_core VDD_CLKGEN VDD_BIAS VDD_ARRAY VDD_LOGIC VSS VFB VRP VRN CLK PD
+ ERR0 ERR1 ERR2 ERR3 ERR4 VALID

* clock generator and bias
Xclkgen VDD_CLKGEN VSS CLK PD P1 P1B P1E P1EB P2 P2B LAT LATB CLKL PDB hemwin_clkgen
Xbias VDD_BIAS VSS PD VBN VCMI VCML BIASOK hemwin_bias

* ladder
Xladder VRP VRN PDB VSS
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 hemwin_ladder

* comparators
Xarray VDD_ARRAY VSS VFB VBN VCMI VCML P1 P1B P1E P1EB P2 P2B LAT LATB PDB
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 hemwin_array

* logic
Xlogic VDD_LOGIC VSS CLKL PD BIASOK
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16
+ D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ ERR0 ERR1 ERR2 ERR3 ERR4 VALID hemwin_logic

* wire estimates
* The VFB, VRP and VRN pins reach the array and the ladder ends over about 200 um of metal 3.
Cwire_vfb_pin VFB VSS 25f
Cwire_vrp_pin VRP VSS 25f
Cwire_vrn_pin VRN VSS 25f
* CLKL and BIASOK cross to the logic over about 150 um.
Cwire_clkl   CLKL   VSS 20f
Cwire_biasok BIASOK VSS 20f

.ends hemwin_core

.subckt hemwin VDD VSS VFB VRP VRN CLK PD ERR0 ERR1 ERR2 ERR3 ERR4 VALID
Xcore VDD VDD VDD VDD VSS VFB VRP VRN CLK PD ERR0 ERR1 ERR2 ERR3 ERR4 VALID hemwin_core
.ends hemwin
