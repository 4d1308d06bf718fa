hemwin convert: 32 code centres, awake from the operating point

.include $ROOT/benches/hemwin_fixture.inc
.include $ROOT/benches/hemwin_awake.inc
.include $ROOT/build/logic/hemwin_logic_awake.inc
.include $ROOT/benches/convert_vfb.inc

* supply, clock and power-down
* CLK starts high, as just after a rising edge, so the operating point is the auto-zero phase.
.param vdd_start={vdd}
Vsupply vdd 0 {vdd}
Vclk clk_src 0 pulse({vdd} 0 20n 1n 1n 19n 40n)
Vpd pd_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(vfb) v(vfb_src) v(xdut.p1e) v(xdut.p1eb) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid) i(vmeter_bias) v(xdut.vcmi) v(xdut.xbias.bgp)
tran 1n 2.32u
wrdata codes.txt v(clk) v(pd) v(vfb) v(vfb_src) v(xdut.p1e) v(xdut.p1eb) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid) i(vmeter_bias) v(xdut.vcmi) v(xdut.xbias.bgp)
rusage time
.endc
.end
