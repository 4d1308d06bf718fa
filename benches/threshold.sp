hemwin threshold: shared error of the two comparators either side of VFB, no mismatch

* comparator pair around VFB, the upper pair for the last tap
* The post script reads the cycles sampled from 180 to 260 ns, after the ladder's slowest
* mode has settled, and the run stops just after the last of them reaches LAT.
.param pair_low={threshold_tap < 31 ? threshold_tap : 30}
.csparam pair_low={pair_low}
.include $ROOT/benches/probe_fixture.inc

* constant supply, VFB halfway between the pair's taps
Vsupply vdd 0 {vdd}
Vvfb vfb_src 0 {0.7225 + 0.005 * pair_low}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = pair_low + 1
set low = "$&pair_low"
set high = "$&high"
save v(vdd) v(vbn) v(vfb) v(vcmi) v(p1eb) v(lat) v(t$low) v(t$high) v(xarray.xcmp{$low}.inp) v(xarray.xcmp{$low}.inm) v(xarray.xcmp{$high}.inp) v(xarray.xcmp{$high}.inm)
tran 0.1n 282n
wrdata threshold.txt v(vdd) v(vbn) v(vfb) v(vcmi) v(p1eb) v(lat) v(t$low) v(t$high) v(xarray.xcmp{$low}.inp) v(xarray.xcmp{$low}.inm) v(xarray.xcmp{$high}.inp) v(xarray.xcmp{$high}.inm)
rusage time
.endc
.end
