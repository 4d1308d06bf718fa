hemwin decomposition probe: comparators 16 and 17 around VFB under the supply square wave

.include $ROOT/benches/probe_fixture.inc

* VFB halfway between taps 16 and 17
Vvfb vfb_src 0 0.8025

* supply ripple
* The trough sits on the corner supply at 1.62 V and 50 mV below it elsewhere. Each edge starts
* ripple_edge into a clock period, 20 ns by default, the worst phase of the ripple sweep at tt.
* Five clean periods come first, because tap 16 still moved by 0.16 mV after the third at ss_hot.
.param ripple_low={vdd < 1.63 ? vdd : vdd - 0.05}
.param ripple_edge=20n
Vsupply vdd 0 pulse({ripple_low} {ripple_low + 0.1} {200n + ripple_edge} 2n 2n 158n 320n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(p1e) v(p1eb) v(lat) v(vfb) v(vfb_src) v(vcmi) v(t16) v(t17) v(xarray.xcmp16.inp) v(xarray.xcmp16.inm) v(xarray.xcmp17.inp) v(xarray.xcmp17.inm)
tran 1n 700n
wrdata decompose.txt v(vdd) v(p1e) v(p1eb) v(lat) v(vfb) v(vfb_src) v(vcmi) v(t16) v(t17) v(xarray.xcmp16.inp) v(xarray.xcmp16.inm) v(xarray.xcmp17.inp) v(xarray.xcmp17.inm)
rusage time
.endc
.end
