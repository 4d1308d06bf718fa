hemwin tap probe: VFB at a code centre under the supply square wave

.include $ROOT/benches/probe_fixture.inc

* VFB at the centre of code -1
Vvfb vfb_src 0 0.8025

* supply ripple
* The trough sits on the corner supply at 1.62 V and 50 mV below it elsewhere. Three clean
* periods give the static values, then each edge starts 20 ns into a clock period, the worst
* phase of the ripple sweep at tt.
.param ripple_low={vdd < 1.63 ? vdd : vdd - 0.05}
.param ripple_edge=20n
Vsupply vdd 0 pulse({ripple_low} {ripple_low + 0.1} {120n + ripple_edge} 2n 2n 158n 320n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(p1e) v(p1eb) v(vfb) v(vfb_src) v(vcmi) v(vcml) v(vbn) v(t1) v(t16) v(t31) i(vsupply)
tran 1n 620n
wrdata probe.txt v(vdd) v(p1e) v(p1eb) v(vfb) v(vfb_src) v(vcmi) v(vcml) v(vbn) v(t1) v(t16) v(t31) i(vsupply)
rusage time
.endc
.end
