comparator memory of the previous input and decision

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 40n 1n 1n 19n 40n)
rclk clks clk 100
vpd pd 0 0

* clock generator, phase loads of 30 more comparators (gate load estimate)
xclk vdd 0 clk pd p1 p1b p1e p1eb p2 p2b lat latb clkl pdb hemwin_clkgen
cload_p1 p1 0 0.2p
cload_p1b p1b 0 0.3p
cload_p1e p1e 0 0.8p
cload_p1eb p1eb 0 1.0p
cload_p2 p2 0 0.2p
cload_p2b p2b 0 0.3p
cload_lat lat 0 0.5p
cload_latb latb 0 0.1p
cload_pdb pdb 0 0.2p

* bias block in power-up, loaded with the other 30 comparators
xbias vdd 0 pd vbn vcmi vcml biasok hemwin_bias
cbiasok biasok 0 10f

* their preamplifier tails on VBN, drains on their own supply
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

* wire and switch load estimates of the other 30 comparators
cvbnwire vbn 0 0.2p
cvcmiload vcmi 0 0.58p
cvcmlload vcml 0 9p

* sampling load of the other 30 comparators: one input network of 30 times their width and capacitance
* Its top plate floats in P2 and is reset on P1E, so the VFB pin takes the jump's charge as in the array.
vtapmean tapmean 0 0.8
xlvn fbload p1 vfb 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xlvp fbload p1b vfb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xltn fbload p2 tapmean 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xltp fbload p2b tapmean vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=30 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xlcs ltop fbload sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 mf=30
xlzn ltop p1e vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=25.2 nf=1 ad=7.3 as=7.3 pd=51 ps=51
xlzp ltop p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=25.2 nf=1 ad=7.3 as=7.3 pd=51 ps=51
xlznd ltop p1eb ltop 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12.6 nf=1 ad=3.65 as=3.65 pd=25.8 ps=25.8
xlzpd ltop p1e ltop vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12.6 nf=1 ad=3.65 as=3.65 pd=25.8 ps=25.8
cltop ltop 0 150f

* tap through 1 kohm on its decoupling, moved from the top to the bottom of the window at 910 ns
.param tapa=0.875 tapb=0.725 vdelta=1m vdecide=10m
vtap taps 0 pwl(0 {tapa} 910n {tapa} 911n {tapb})
xrtap taps tap 0 sky130_fd_pr__res_high_po w=1 l=3.1
xctap tap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1

* VFB through 1 kohm, one value a sample, moved in P2 at 430 ns + 40 ns * j
vfbs fbs 0 pwl(0 {tapa + vdelta} 550n {tapa + vdelta} 551n {tapa - vdelta}
+ 630n {tapa - vdelta} 631n 0.72 670n 0.72 671n {tapa + vdelta}
+ 710n {tapa + vdelta} 711n {tapa + vdecide} 750n {tapa + vdecide} 751n {tapa + vdelta}
+ 790n {tapa + vdelta} 791n {tapa - vdecide} 830n {tapa - vdecide} 831n {tapa + vdelta}
+ 870n {tapa + vdelta} 871n {tapb + vdelta} 1030n {tapb + vdelta} 1031n {tapb - vdelta}
+ 1110n {tapb - vdelta} 1111n 0.88 1150n 0.88 1151n {tapb + vdelta})
xrfb fbs vfb 0 sky130_fd_pr__res_high_po w=1 l=3.1

* comparator under test, D into a logic input
* the switches' well on vdd: the array filters it, and this bench's supply is steady
xdut vdd 0 vdd vfb tap vbn vcmi vcml p1 p1b p1e p1eb p2 p2b lat latb pdb d hemwin_comparator
cload_d d 0 5f

.control
set num_threads=1
save v(vdd) v(lat) v(xdut.la) v(xdut.lb)
tran 0.1n 1205n

* read the latch input difference just before each strobe of interest
* Sample j is set at 430 ns + 40 ns * j and strobed after 480 ns + 40 ns * j.
let lo = v(vdd)[1] / 10
let ldiff = v(xdut.la) - v(xdut.lb)
let samples = vector(8)
let samples[0] = 2
let samples[1] = 4
let samples[2] = 6
let samples[3] = 8
let samples[4] = 10
let samples[5] = 14
let samples[6] = 16
let samples[7] = 18
let reading = vector(8)
let missing = 0
let k = 0
while k < 8
  let tfrom = 478n + 40n * samples[k]
  let tlat = -1
  meas tran tlat when v(lat)=$&lo rise=1 from=$&tfrom
  if tlat lt 0
    let missing = missing + 1
  else
    let tread = tlat - 50p
    let diff = 99
    meas tran diff find ldiff at=$&tread
    if diff = 99
      let missing = missing + 1
    end
    let reading[k] = diff
  end
  let k = k + 1
end

* turn each reading into a threshold shift through the gain of its block
let gain_top = (reading[0] - reading[1]) / (2 * 1m)
let gain_bottom = (reading[5] - reading[6]) / (2 * 1m)
if missing = 0 & abs(gain_top) gt 0.1 & abs(gain_bottom) gt 0.1
  let steady_top = -1e3 * (reading[0] + reading[1]) / (2 * gain_top)
  let steady_bottom = -1e3 * (reading[5] + reading[6]) / (2 * gain_bottom)
  let after_minus155 = -1e3 * (reading[2] - reading[0]) / gain_top
  let after_high = -1e3 * (reading[3] - reading[0]) / gain_top
  let after_low = -1e3 * (reading[4] - reading[0]) / gain_top
  let after_plus155 = -1e3 * (reading[7] - reading[5]) / gain_bottom
  let memory = abs(after_minus155)
  if abs(after_plus155) gt memory
    let memory = abs(after_plus155)
  end
  if abs(after_high) gt memory
    let memory = abs(after_high)
  end
  if abs(after_low) gt memory
    let memory = abs(after_low)
  end
  echo "memory: gain to the latch input $&gain_top at the top tap, $&gain_bottom at the bottom tap"
  echo "threshold_top_mv = $&steady_top"
  echo "threshold_bottom_mv = $&steady_bottom"
  echo "shift_after_minus155_mv = $&after_minus155"
  echo "shift_after_plus155_mv = $&after_plus155"
  echo "shift_after_high_mv = $&after_high"
  echo "shift_after_low_mv = $&after_low"
  echo "memory_mv = $&memory"
else
  echo "memory: no reading (missing strobes $&missing, gains $&gain_top and $&gain_bottom)"
end
rusage time
.endc
.end
