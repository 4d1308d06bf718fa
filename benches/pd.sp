hemwin pd: power-down current entered from conversion

.include $ROOT/benches/hemwin_fixture.inc

* VFB at the code 0 centre
Vvfb vfb_src 0 0.7975

* supply, clock and power-down
* CLK runs for 18 periods and then stops, so both power-down currents come from one run.
Vsupply vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 19n 40n 18)
Vpd pd_src 0 pwl(0 0 160n 0 161n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(pd) i(vsupply) i(vvrp) i(vvrn)
tran 1n 1.1u
wrdata supply.txt v(vdd) v(clk) v(pd) i(vsupply) i(vvrp) i(vvrn)
rusage time
.endc
.end
