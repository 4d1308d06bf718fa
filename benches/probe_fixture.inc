* hemwin tap probe fixture

* KLU halves the analysis time of the array, whose matrix is large and sparse.
.option klu

.include $ROOT/spice/hemwin_array.spice

* window ends and VFB through their source resistance (the deck defines vfb_src)
Vvrp vrp_src 0 0.88
Rvrp vrp_src vrp 1k
Vvrn vrn_src 0 0.72
Rvrn vrn_src vrn 1k
Rvfb vfb_src vfb 1k

* CLK, and PD held low so the circuit starts awake from the operating point
* CLK starts high, so that the operating point finds the array tracking with its top plates
* on VCMI. Started low, the first P1E met floating plates and kicked the taps by 20 to 50 mV.
Vclk clk_src 0 pulse({vdd} 0 20n 1n 1n 19n 40n)
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

* set the clock enable, so that the operating point finds the phases of a running clock
* Left to the solver, ss_hot found the enable cleared with P1E low, and the first P1E then
* pulled VCML down by 0.3 V and VCMI by 0.1 V.
.ic v(xclkgen.m)={vdd} v(xclkgen.mb)=0 v(xclkgen.en)={vdd} v(xclkgen.enb)=0

* the analog blocks as in the top level, without the logic
Xclkgen vdd 0 clk pd p1 p1b p1e p1eb p2 p2b lat latb clkl pdb hemwin_clkgen
Xbias vdd 0 pd vbn vcmi vcml biasok hemwin_bias
Xladder vrp vrn pdb 0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 hemwin_ladder
Xarray vdd 0 vfb vbn vcmi vcml p1 p1b p1e p1eb p2 p2b lat latb pdb
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 hemwin_array

* pin wiring as in the top level
Cwire_vfb_pin vfb 0 25f
Cwire_vrp_pin vrp 0 25f
Cwire_vrn_pin vrn 0 25f
Cwire_clkl clkl 0 20f
Cwire_biasok biasok 0 20f

* logic inputs in place of the ones counter, one cell input each
Cd1 d1 0 2f
Cd2 d2 0 2f
Cd3 d3 0 2f
Cd4 d4 0 2f
Cd5 d5 0 2f
Cd6 d6 0 2f
Cd7 d7 0 2f
Cd8 d8 0 2f
Cd9 d9 0 2f
Cd10 d10 0 2f
Cd11 d11 0 2f
Cd12 d12 0 2f
Cd13 d13 0 2f
Cd14 d14 0 2f
Cd15 d15 0 2f
Cd16 d16 0 2f
Cd17 d17 0 2f
Cd18 d18 0 2f
Cd19 d19 0 2f
Cd20 d20 0 2f
Cd21 d21 0 2f
Cd22 d22 0 2f
Cd23 d23 0 2f
Cd24 d24 0 2f
Cd25 d25 0 2f
Cd26 d26 0 2f
Cd27 d27 0 2f
Cd28 d28 0 2f
Cd29 d29 0 2f
Cd30 d30 0 2f
Cd31 d31 0 2f
