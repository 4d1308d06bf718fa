hemwin thresholds: one tap's comparator in the array, VFB stepped in 0.25 mV

.param tap_index={threshold_tap}
.param tap_volts={0.72 + 0.005 * tap_index}
.include $ROOT/benches/hemwin_fixture.inc
.include $ROOT/benches/threshold_vfb.inc

* supply and clock, with the converter awake from the operating point
Vsupply vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 19n 40n)
Vpd pd_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(vfb) v(xdut.p1e) v(xdut.p1eb) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid) v(xdut.d1) v(xdut.d8) v(xdut.d16) v(xdut.d24) v(xdut.d31)
tran 1n 0.86u
wrdata codes.txt v(clk) v(pd) v(vfb) v(xdut.p1e) v(xdut.p1eb) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid) v(xdut.d1) v(xdut.d8) v(xdut.d16) v(xdut.d24) v(xdut.d31)
rusage time
.endc
.end
