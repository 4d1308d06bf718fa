hemwin tap probe: full-window VFB jumps

.include $ROOT/benches/probe_fixture.inc

* VFB at the lowest code centre, a jump to the highest and back
* Each jump comes 3 ns after a sampling instant, as in the convert stimulus, and each level
* holds for six samples so that its last sample gives the static value.
Vvfb vfb_src 0 pwl(0 0.7225 223n 0.7225 224n 0.8775 463n 0.8775 464n 0.7225)

Vsupply vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(p1e) v(p1eb) v(vfb) v(vfb_src) v(vcmi) v(vcml) v(vbn) v(t1) v(t16) v(t31) i(vsupply)
tran 1n 700n
wrdata probe.txt v(vdd) v(p1e) v(p1eb) v(vfb) v(vfb_src) v(vcmi) v(vcml) v(vbn) v(t1) v(t16) v(t31) i(vsupply)
rusage time
.endc
.end
