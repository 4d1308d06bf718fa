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
+ v(xdut.d1) v(xdut.xarray.xcmp1.db) v(xdut.d2) v(xdut.xarray.xcmp2.db) v(xdut.d3) v(xdut.xarray.xcmp3.db) v(xdut.d4) v(xdut.xarray.xcmp4.db) v(xdut.d5) v(xdut.xarray.xcmp5.db) v(xdut.d6) v(xdut.xarray.xcmp6.db) v(xdut.d7) v(xdut.xarray.xcmp7.db) v(xdut.d8) v(xdut.xarray.xcmp8.db) v(xdut.d9) v(xdut.xarray.xcmp9.db) v(xdut.d10) v(xdut.xarray.xcmp10.db) v(xdut.d11) v(xdut.xarray.xcmp11.db) v(xdut.d12) v(xdut.xarray.xcmp12.db) v(xdut.d13) v(xdut.xarray.xcmp13.db) v(xdut.d14) v(xdut.xarray.xcmp14.db) v(xdut.d15) v(xdut.xarray.xcmp15.db) v(xdut.d16) v(xdut.xarray.xcmp16.db) v(xdut.d17) v(xdut.xarray.xcmp17.db) v(xdut.d18) v(xdut.xarray.xcmp18.db) v(xdut.d19) v(xdut.xarray.xcmp19.db) v(xdut.d20) v(xdut.xarray.xcmp20.db) v(xdut.d21) v(xdut.xarray.xcmp21.db) v(xdut.d22) v(xdut.xarray.xcmp22.db) v(xdut.d23) v(xdut.xarray.xcmp23.db) v(xdut.d24) v(xdut.xarray.xcmp24.db) v(xdut.d25) v(xdut.xarray.xcmp25.db) v(xdut.d26) v(xdut.xarray.xcmp26.db) v(xdut.d27) v(xdut.xarray.xcmp27.db) v(xdut.d28) v(xdut.xarray.xcmp28.db) v(xdut.d29) v(xdut.xarray.xcmp29.db) v(xdut.d30) v(xdut.xarray.xcmp30.db) v(xdut.d31) v(xdut.xarray.xcmp31.db)
tran 1n 1.1u
wrdata supply.txt v(vdd) v(clk) v(pd) i(vsupply) i(vvrp) i(vvrn)
+ v(xdut.d1) v(xdut.xarray.xcmp1.db) v(xdut.d2) v(xdut.xarray.xcmp2.db) v(xdut.d3) v(xdut.xarray.xcmp3.db) v(xdut.d4) v(xdut.xarray.xcmp4.db) v(xdut.d5) v(xdut.xarray.xcmp5.db) v(xdut.d6) v(xdut.xarray.xcmp6.db) v(xdut.d7) v(xdut.xarray.xcmp7.db) v(xdut.d8) v(xdut.xarray.xcmp8.db) v(xdut.d9) v(xdut.xarray.xcmp9.db) v(xdut.d10) v(xdut.xarray.xcmp10.db) v(xdut.d11) v(xdut.xarray.xcmp11.db) v(xdut.d12) v(xdut.xarray.xcmp12.db) v(xdut.d13) v(xdut.xarray.xcmp13.db) v(xdut.d14) v(xdut.xarray.xcmp14.db) v(xdut.d15) v(xdut.xarray.xcmp15.db) v(xdut.d16) v(xdut.xarray.xcmp16.db) v(xdut.d17) v(xdut.xarray.xcmp17.db) v(xdut.d18) v(xdut.xarray.xcmp18.db) v(xdut.d19) v(xdut.xarray.xcmp19.db) v(xdut.d20) v(xdut.xarray.xcmp20.db) v(xdut.d21) v(xdut.xarray.xcmp21.db) v(xdut.d22) v(xdut.xarray.xcmp22.db) v(xdut.d23) v(xdut.xarray.xcmp23.db) v(xdut.d24) v(xdut.xarray.xcmp24.db) v(xdut.d25) v(xdut.xarray.xcmp25.db) v(xdut.d26) v(xdut.xarray.xcmp26.db) v(xdut.d27) v(xdut.xarray.xcmp27.db) v(xdut.d28) v(xdut.xarray.xcmp28.db) v(xdut.d29) v(xdut.xarray.xcmp29.db) v(xdut.d30) v(xdut.xarray.xcmp30.db) v(xdut.d31) v(xdut.xarray.xcmp31.db)
rusage time
.endc
.end
