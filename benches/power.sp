hemwin power: active power over 10 conversions after VALID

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
save v(vdd) v(clk) v(pd) v(valid) i(vsupply) i(vvrp) i(vvrn)
tran 1n 1.3u
wrdata supply.txt v(vdd) v(clk) v(pd) v(valid) i(vsupply) i(vvrp) i(vvrn)
rusage time
.endc
.end
