hemwin wakeup: PD falling to the first VALID code

.include $ROOT/benches/hemwin_fixture.inc
.include $ROOT/benches/wakeup_vfb.inc

* supply, clock and power-down
Vsupply vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 19n 40n)
Vpd pd_src 0 pwl(0 {vdd} 30n {vdd} 31n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(vfb) v(xdut.p1e) v(xdut.p1eb) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid)
tran 1n 1.3u
wrdata codes.txt v(clk) v(pd) v(vfb) v(xdut.p1e) v(xdut.p1eb) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid)
rusage time
.endc
.end
