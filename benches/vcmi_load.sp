hemwin VCMI load step with the array's load and phases

* supply and power-down
vdd vdd 0 {vdd}
vpd pds 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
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

* auto-zero phase, 25 MHz, first edge 60 ns after PD falls
vp1e p1es 0 pulse(0 {vdd} 0.163u 1n 1n 16n 40n 90)
rp1e p1es p1e 50
vp1eb p1ebs 0 pulse({vdd} 0 0.163u 1n 1n 16n 40n 90)
rp1eb p1ebs p1eb 50

* array load on VCMI: 62 sampling-capacitor top plates (89 fF) through the P1E gates
* Their bottom plates step between VFB and the tap, 40 mV, through the 1 kohm source.
xsin cst p1e vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=52.08 nf=62 ad=7.55 as=7.80 pd=70.06 ps=72.32
xsip cst p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=52.08 nf=62 ad=7.55 as=7.80 pd=70.06 ps=72.32
xcs cst csb sky130_fd_pr__cap_mim_m3_1 W=52 L=53 MF=1
vcsb csbs 0 pulse(0.8 0.76 0.1825u 1n 1n 18n 40n 90)
rcsb csbs csb 1k

* array load on VCML: 62 offset-storage far plates (151 fF) through the P1E gates
* The latch strobe takes about 0.3 V off each plate per cycle. A dump capacitor shares
* charge with the plates while they float and is emptied before the next P1E, so VCML
* gives back about 3 pC a cycle.
xsln cos p1e vcml 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=52.08 nf=62 ad=7.55 as=7.80 pd=70.06 ps=72.32
xslp cos p1eb vcml vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=52.08 nf=62 ad=7.55 as=7.80 pd=70.06 ps=72.32
xcos cos 0 sky130_fd_pr__cap_mim_m3_1 W=68 L=68 MF=1
vkick kicks 0 pulse(0 {vdd} 0.1825u 1n 1n 8n 40n 90)
rkick kicks kick 50
xkick cos kick dump 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=0.73 as=1.45 pd=6.58 ps=13.16
xdump dump 0 sky130_fd_pr__cap_mim_m3_1 W=41 L=41 MF=1
vempty emptys 0 pulse(0 {vdd} 0.1935u 1n 1n 5n 40n 90)
rempty emptys empty 50
xempty dump empty 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=0.73 as=1.45 pd=6.58 ps=13.16

* load step on VCMI
* A 100 uA sink for 40 ns pulls VCMI past the boost's trip, between two sampling instants.
iload vcmi 0 pwl(0 0 2.5015u 0 2.5025u 100u 2.5425u 100u 2.5435u 0)

.save v(vdd) v(vcmi) v(p1e) v(xbias.bg)

.control
set num_threads=1
tran 1n 3.5u

* clear every figure so that a failed meas leaves its mark
let vcmi_before = -1e3
let vcmi_dip = -1e3
let vcmi_end = -1e3
meas tran vcmi_before find v(vcmi) at=2.4605u
meas tran vcmi_dip min v(vcmi) from=2.5u to=2.6u
meas tran vcmi_end find v(vcmi) at=3.4605u

* read VCMI at each sampling instant after the step, against its level at the end
let samples = 23
let missed = 0
let peak_over = 0
let last_out = -1
let k = 0
while k lt samples
  let t_sample = 2.4605u + (k + 1) * 40n
  let v_k = -1e3
  meas tran v_k find v(vcmi) at=$&t_sample
  if v_k lt -100
    let missed = missed + 1
  end
  if (v_k - vcmi_end) gt peak_over
    let peak_over = v_k - vcmi_end
  end
  if abs(v_k - vcmi_end) gt 0.5m
    let last_out = k
  end
  let k = k + 1
end

* count the rising edges of BG on a 1 ns grid, idle before the step and after it
set tran_plot = "$curplot"
linearize v(xbias.bg) v(vdd)
let high = v(xbias.bg) gt (v(vdd) / 2)
let points = length(high)
let rises = high[1,points - 1] gt high[0,points - 2]
let idle_fires = mean(rises[1000,2499]) * 1500
let fires = mean(rises[2500,points - 2]) * (points - 2501)
set idle_value = "$&idle_fires"
set fire_value = "$&fires"
set point_value = "$&points"
setplot $tran_plot
let idle_fires = $idle_value
let fires = $fire_value
let points = $point_value

* report what was found, and give no figure for a measurement that did not happen
echo "VCMI $&vcmi_before V before the step, $&vcmi_dip V at its lowest, $&vcmi_end V at the end"
let read = (missed eq 0) & (vcmi_before gt 0.3) & (vcmi_end gt 0.3) & (vcmi_dip gt -100) & (points gt 3400)
let stepped = (vcmi_before - vcmi_dip) gt 0.03
if read & stepped & (last_out lt samples - 1)
  let dip_mv = (vcmi_before - vcmi_dip) * 1e3
  let over_mv = peak_over * 1e3
  let shift_mv = abs(vcmi_end - vcmi_before) * 1e3
  let recovery_ns = (2.4605u + (last_out + 2) * 40n - 2.5015u) * 1e9
  echo "vcmi_load_dip_mv = $&dip_mv"
  echo "vcmi_load_overshoot_mv = $&over_mv"
  echo "vcmi_load_recovery_ns = $&recovery_ns"
  echo "vcmi_load_shift_mv = $&shift_mv"
  echo "vcmi_load_boosts = $&fires"
  echo "vcmi_load_idle_boosts = $&idle_fires"
else
  echo "VCMI did not step or did not settle at the sampling instants: no load-step figure"
end
rusage time
.endc

.end
