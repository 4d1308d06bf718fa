* hemwin whole-circuit fixture

* KLU halves the analysis time of the whole circuit, whose matrix is large and sparse.
.option klu

.include $ROOT/spice/hemwin.spice
.include $ROOT/spice/hemwin_array.spice
.include $ROOT/build/logic/hemwin_logic.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* window ends through their source resistance
Vvrp vrp_src 0 0.88
Rvrp vrp_src vrp 1k
Vvrn vrn_src 0 0.72
Rvrn vrn_src vrn 1k

* VFB source resistance (the deck defines vfb_src)
Rvfb vfb_src vfb 1k

* CLK and PD drivers (the deck defines clk_src and pd_src)
Rclk clk_src clk 50
Rpd pd_src pd 50

* block supplies through zero-volt meters, as the hemwin wrapper ties them to VDD
Vmeter_clkgen vdd vdd_clkgen 0
Vmeter_bias vdd vdd_bias 0
Vmeter_array vdd vdd_array 0
Vmeter_logic vdd vdd_logic 0
Xdut vdd_clkgen vdd_bias vdd_array vdd_logic 0 vfb vrp vrn clk pd err0 err1 err2 err3 err4 valid hemwin_core

* output loads
Cerr0 err0 0 10f
Cerr1 err1 0 10f
Cerr2 err2 0 10f
Cerr3 err3 0 10f
Cerr4 err4 0 10f
Cvalid valid 0 10f
