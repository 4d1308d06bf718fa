hemwin ripple phase sweep: tap against VFB at each sampling instant

.include $ROOT/benches/hemwin_fixture.inc
.include $ROOT/benches/hemwin_awake.inc
.include $ROOT/build/logic/hemwin_logic_awake.inc
.include $ROOT/benches/sweep_vfb.inc

* supply ripple at the swept phase
.param ripple_low={vdd < 1.63 ? vdd : vdd - 0.05}
.param ripple_edge=16n
.param vdd_start={ripple_low}
Vsupply vdd 0 pulse({ripple_low} {ripple_low + 0.1} {ripple_edge} 2n 2n 158n 320n)

* clock and power-down, awake from the operating point as in the ripple deck
* CLK starts high, as just after a rising edge, so the operating point is the auto-zero phase.
Vclk clk_src 0 pulse({vdd} 0 20n 1n 1n 19n 40n)
Vpd pd_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(vfb) v(vfb_src) v(xdut.p1e) v(xdut.p1eb) v(xdut.t16) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid) i(vmeter_bias)
tran 1n 0.7u
wrdata codes.txt v(clk) v(pd) v(vfb) v(vfb_src) v(xdut.p1e) v(xdut.p1eb) v(xdut.t16) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid) i(vmeter_bias)
rusage time
.endc
.end
