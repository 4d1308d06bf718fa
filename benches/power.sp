hemwin power: active power and each block's current over 10 conversions, awake from the operating point

.include $ROOT/benches/hemwin_fixture.inc
.include $ROOT/benches/hemwin_awake.inc
.include $ROOT/build/logic/hemwin_logic_awake.inc
.include $ROOT/benches/power_vfb.inc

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
save v(vdd) v(clk) v(pd) v(valid) i(vsupply) i(vvrp) i(vvrn) i(vmeter_clkgen) i(vmeter_bias) i(vmeter_array) i(vmeter_logic)
tran 1n 0.45u
wrdata supply.txt v(vdd) v(clk) v(pd) v(valid) i(vsupply) i(vvrp) i(vvrn) i(vmeter_clkgen) i(vmeter_bias) i(vmeter_array) i(vmeter_logic)
rusage time
.endc
.end
