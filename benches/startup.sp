hemwin bias start-up

* slow supply ramp, power-down pulse, ripple at the bottom of the range, slow fall
vdd vdd 0 pwl(0 0 40u {vdd} 44u {vdd} 44.2u 1.72
+ 44.3u 1.72 44.302u 1.62 44.46u 1.62 44.462u 1.72 44.62u 1.72 44.622u 1.62
+ 44.78u 1.62 44.782u 1.72 44.94u 1.72 44.942u 1.62 45.1u 1.62 45.102u 1.72
+ 45.2u 1.72 54.7u 1.3)
vpd pds 0 pwl(0 0 41u 0 41.001u {vdd} 42u {vdd} 42.001u 0)
rpd pds pd 50

xbias vdd 0 pd vbn vcmi vcml biasok hemwin_bias

* array load on VBN: 31 preamplifier tails, drains on their own supply
vtd vtd 0 {vdd}
xt1 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt2 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt3 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt4 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt5 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt6 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt7 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt8 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt9 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt10 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt11 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt12 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt13 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt14 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt15 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt16 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt17 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt18 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt19 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt20 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt21 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt22 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt23 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt24 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt25 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt26 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt27 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt28 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt29 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt30 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xt31 vtd vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* wire load estimates
cvbnwire vbn 0 0.2p
cvcmiwire vcmi 0 0.2p
cvcmlwire vcml 0 0.2p
cbiasokload biasok 0 10f

* auto-zero phase, 25 MHz, first edge 60 ns after PD falls, stops before the ripple
vp1e p1es 0 pulse(0 {vdd} 42.063u 1n 1n 16n 40n 51)
rp1e p1es p1e 50
vp1eb p1ebs 0 pulse({vdd} 0 42.063u 1n 1n 16n 40n 51)
rp1eb p1ebs p1eb 50

* array load on VCMI: 62 sampling-capacitor top plates (89 fF) through the P1E gates
* Their bottom plates step between VFB and the tap, 40 mV, through the 1 kohm source.
xsin cst p1e vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=52.08 nf=62 ad=7.55 as=7.80 pd=70.06 ps=72.32
xsip cst p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=52.08 nf=62 ad=7.55 as=7.80 pd=70.06 ps=72.32
xcs cst csb sky130_fd_pr__cap_mim_m3_1 W=52 L=53 MF=1
vcsb csbs 0 pulse(0.8 0.76 42.0825u 1n 1n 18n 40n 51)
rcsb csbs csb 1k

* array load on VCML: 62 offset-storage far plates (151 fF) through the P1E gates
* The latch strobe takes about 0.3 V off each plate per cycle. A dump capacitor shares
* charge with the plates while they float and is emptied before the next P1E, so VCML
* gives back about 3 pC a cycle.
xsln cos p1e vcml 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=52.08 nf=62 ad=7.55 as=7.80 pd=70.06 ps=72.32
xslp cos p1eb vcml vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=52.08 nf=62 ad=7.55 as=7.80 pd=70.06 ps=72.32
xcos cos 0 sky130_fd_pr__cap_mim_m3_1 W=68 L=68 MF=1
vkick kicks 0 pulse(0 {vdd} 42.0825u 1n 1n 8n 40n 51)
rkick kicks kick 50
xkick cos kick dump 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=0.73 as=1.45 pd=6.58 ps=13.16
xdump dump 0 sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1
vempty emptys 0 pulse(0 {vdd} 42.0935u 1n 1n 5n 40n 51)
rempty emptys empty 50
xempty dump empty 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=0.73 as=1.45 pd=6.58 ps=13.16

.save v(vdd) v(pd) v(vbn) v(vcmi) v(vcml) v(biasok) i(vdd)

.control
set num_threads=1
tran 2n 54.8u

* clear every figure so that a failed meas leaves its mark
let vdd_final = -1e3
let vbn_ramp = -1e3
let vbn_pd = -1e3
let vbn_off = -1e3
let vcmi_final = -1e3
let vcml_final = -1e3
let ok_ramp = -1e3
let ok_pd = -1e3
let ok_off = -1e3
let ok_dip = -1e3
let i_run = -1e3
let i_off = -1e3
let t_band_ramp = -1
let t_band_pd = -1
let t_ok_ramp = -1
let t_ok_pd = -1
let t_ok_fall = -1
let t_ok_first = -1
let trip_rise = -1e3
let trip_fall = -1e3

* read the settled values
meas tran vdd_final find v(vdd) at=40.9u
meas tran vbn_ramp find v(vbn) at=40.9u
meas tran vbn_pd find v(vbn) at=43.9u
meas tran vcmi_final find v(vcmi) at=40.9u
meas tran vcml_final find v(vcml) at=40.9u
meas tran ok_ramp find v(biasok) at=40.9u
meas tran ok_pd find v(biasok) at=43.9u
meas tran vbn_off find v(vbn) at=41.9u
meas tran ok_off find v(biasok) at=41.9u
meas tran i_run avg i(vdd) from=40.4u to=40.9u
meas tran i_off avg i(vdd) from=41.5u to=41.99u

* mark the 2 % band around each final VBN
let band_ramp = abs(v(vbn) - vbn_ramp) - 0.02 * vbn_ramp
let band_pd = abs(v(vbn) - vbn_pd) - 0.02 * vbn_pd
let half = vdd_final / 2
let ok_level = v(biasok) - v(vdd) / 2
meas tran t_band_ramp when band_ramp=0 cross=LAST from=0 to=40.9u
meas tran t_band_pd when band_pd=0 cross=LAST from=42u to=43.9u
meas tran t_ok_ramp when ok_level=0 rise=LAST from=0 to=40.9u
meas tran t_ok_pd when ok_level=0 rise=LAST from=42u to=43.9u

* find the supply at which BIASOK rises and falls, and its lowest level under ripple
meas tran trip_rise find v(vdd) when ok_level=0 rise=LAST from=0 to=40.9u
meas tran t_ok_first when ok_level=0 rise=1 from=12.4u to=40.9u
meas tran ok_dip min v(biasok) from=44.2u to=45.2u
meas tran t_ok_fall when ok_level=0 fall=1 from=45.2u to=54.8u
meas tran trip_fall find v(vdd) when ok_level=0 fall=1 from=45.2u to=54.8u

* read VCMI and VCML at each sampling instant (P1E falls) under the switched array load
let vcmi_run = -1e3
let vcml_run = -1e3
let i_load = -1e3
meas tran vcmi_run find v(vcmi) at=43.8805u
meas tran vcml_run find v(vcml) at=43.8805u
meas tran i_load avg i(vdd) from=43.0805u to=43.8805u
let samples = 46
let missed = 0
let cmi_out = -1
let cml_out = -1
let k = 0
while k lt samples
  let t_sample = 42.0805u + k * 40n
  let cmi_k = -1e3
  let cml_k = -1e3
  meas tran cmi_k find v(vcmi) at=$&t_sample
  meas tran cml_k find v(vcml) at=$&t_sample
  if (cmi_k lt -100) | (cml_k lt -100)
    let missed = missed + 1
  end
  if abs(cmi_k - vcmi_run) gt 2m
    let cmi_out = k
  end
  if abs(cml_k - vcml_run) gt 2m
    let cml_out = k
  end
  let k = k + 1
end

* check that BIASOK rises once after PD falls and stays high
let t_ok_pd_first = -1
let ok_after = -1e3
meas tran t_ok_pd_first when ok_level=0 rise=1 from=42.001u to=43.9u
let t_after = t_ok_pd_first + 2n
meas tran ok_after min v(biasok) from=$&t_after to=43.9u

* report what was found, and give no figure for a measurement that did not happen
echo "VBN $&vbn_ramp V after the ramp, $&vbn_pd V after power-down, $&vbn_off V in power-down"
echo "VCMI $&vcmi_final V, VCML $&vcml_final V, BIASOK $&ok_ramp V and $&ok_pd V, $&ok_off V in power-down"
echo "supply current $&i_run A running, $&i_off A in power-down"
let settled = (vdd_final gt 0) & (vbn_ramp gt -100) & (vbn_pd gt -100) & (vbn_off gt -100) & (ok_ramp gt -100) & (ok_pd gt -100) & (ok_off gt -100)
let timed = (t_band_ramp gt 0) & (t_band_pd gt 0) & (t_ok_ramp gt 0) & (t_ok_pd gt 0)
let started = 0
if settled
  let started = (vbn_ramp gt 0.3) & (vbn_pd gt 0.3) & (ok_ramp gt half) & (ok_pd gt half) & (vbn_off lt 0.05) & (ok_off lt 0.1)
end
if started & timed
  let ramp_done = max(t_band_ramp, t_ok_ramp) - 40u
  let pd_done = max(t_band_pd, t_ok_pd) - 42.0005u
  if ramp_done lt 0
    let ramp_done = 0
  end
  let t_start = max(ramp_done, pd_done) * 1e9
  echo "after the ramp $&ramp_done s, after PD falls $&pd_done s"
  echo "t_start_ns = $&t_start"
else
  echo "bias did not start: no start-up figure"
end
* take the trip only from a single rise once the supply is above 0.5 V
let single = (t_ok_first gt 0) & (abs(t_ok_first - t_ok_ramp) lt 1n)
if started & single & (trip_rise gt 0)
  echo "biasok_trip_v = $&trip_rise"
else
  echo "BIASOK did not rise once on the ramp: no trip figure"
end
if (trip_fall gt 0) & (t_ok_fall gt 0)
  echo "biasok_fall_v = $&trip_fall"
else
  echo "BIASOK did not fall on the slow fall: no fall figure"
end
if ok_dip gt -100
  echo "biasok_ripple_min_v = $&ok_dip"
else
  echo "no ripple figure"
end
let settle_read = (missed eq 0) & (vcmi_run gt 0.3) & (vcml_run gt 0.3) & (cmi_out lt samples - 1) & (cml_out lt samples - 1)
if started & settle_read
  let vcmi_settle = (42.0805u + (cmi_out + 1) * 40n - 42.0005u) * 1e9
  let vcml_settle = (42.0805u + (cml_out + 1) * 40n - 42.0005u) * 1e9
  echo "vcmi_run_v = $&vcmi_run"
  echo "vcml_run_v = $&vcml_run"
  echo "vcmi_settle_ns = $&vcmi_settle"
  echo "vcml_settle_ns = $&vcml_settle"
else
  echo "VCMI or VCML did not settle under the array load: no settling figure"
end
if started & (t_ok_pd_first gt 0) & (abs(t_ok_pd_first - t_ok_pd) lt 1n) & (ok_after gt 0.9 * vdd_final)
  echo "biasok_pd_rises = 1"
else
  echo "BIASOK rose more than once after PD fell: no single-rise figure"
end
if (i_run gt -100) & (i_off gt -100)
  let idd_run = -i_run * 1e6
  let idd_pd = -i_off * 1e9
  echo "idd_run_ua = $&idd_run"
  echo "idd_pd_na = $&idd_pd"
  if i_load gt -100
    let idd_load = -i_load * 1e6
    echo "idd_clocked_ua = $&idd_load"
  end
else
  echo "no supply current figure"
end
rusage time
.endc

.end
