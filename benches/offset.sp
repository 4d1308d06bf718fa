comparator input-referred offset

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

* tap through a ladder-like source, VFB through 1 kohm
vtap taps 0 0.8
xrtap taps tap 0 sky130_fd_pr__res_high_po w=1 l=3.1
xctap tap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
* step VFB a cycle with 1 ns ramps in P2, from vstart below the tap
* The bias starts at its operating point and VCMI is within about 0.6 mV of its final value
* by 150 ns at ss_hot, so the staircase starts at 150 ns.
.param vstart=-15m vstep=3m tfirst=150n
bfbs fbs 0 v = 0.8 + vstart + vstep * (floor(max(time - tfirst, 0) / 40n) + min(1, max(time - tfirst, 0) / 1n - 40 * floor(max(time - tfirst, 0) / 40n)))
xrfb fbs vfb 0 sky130_fd_pr__res_high_po w=1 l=3.1

* comparator under test, D into a logic input
xdut vdd 0 vfb tap vbn vcmi vcml p1 p1b p1e p1eb p2 p2b lat latb pdb d hemwin_comparator
cload_d d 0 5f

.control
set num_threads=1
save v(vdd) v(d) v(lat) v(vbn)

* search the threshold in passes: 3 mV steps over +/-15 mV, then 0.75 mV steps across
* 9 mV around the first estimate; a fine pass that misses the flip falls back to 0.75 mV
* steps over the whole +/-15 mV
let pass = 0
let done = 0
let failed = 0
let vbegin = -15
let vinc = 3
let nstep = 11
while done = 0
  let vstart_v = vbegin / 1000
  let vstep_v = vinc / 1000
  alterparam vstart = $&vstart_v
  alterparam vstep = $&vstep_v
  reset
  let tstop = 200n + 40n * nstep
  tran 0.5n $&tstop

  * check that the bias sat at its operating point from time zero
  if pass = 0
    meas tran vbn_zero find v(vbn) at=10n
    meas tran vbn_first find v(vbn) at=140n
    let vbn_move = abs(vbn_first - vbn_zero) * 1000
    echo "offset: VBN moved $&vbn_move mV before the first step"
    if vbn_move > 2
      echo "offset: the bias was still starting at the first step"
      let failed = 1
    end
  end

  * read D after the decision on each step; step k is sampled at 140 ns + 40 ns k
  let half = v(vdd)[1] / 2
  let decision = 0 * vector(nstep)
  let missing = 0
  let k = 0
  while k < nstep
    let tread = 190n + 40n * k
    let dk = -1
    meas tran dk find v(d) at=$&tread
    if dk < -0.5
      let missing = missing + 1
    end
    if dk > half
      let decision[k] = 1
    end
    let k = k + 1
  end
  print decision

  * take the threshold from the count of low decisions, which is halfway across the flip
  * when there is one flip, and the middle of the toggling when the decisions near the
  * threshold toggle (the previous decision leaves some memory)
  let flips = 0
  let zeros = 0
  let k = 0
  while k < nstep
    if decision[k] = 0
      let zeros = zeros + 1
    end
    if k > 0
      if decision[k] - decision[k - 1] <> 0
        let flips = flips + 1
      end
    end
    let k = k + 1
  end
  let crossed = 0
  if missing = 0 & decision[0] = 0 & decision[nstep - 1] = 1
    let crossed = 1
  end

  * choose the next pass
  if failed = 1
    let done = 1
  else
    if crossed = 1
      let threshold = vbegin + vinc * (zeros - 0.5)
      if pass = 0
        let vbegin = threshold - 4.5
        let vinc = 0.75
        let nstep = 13
      else
        let done = 1
      end
    else
      if pass = 1
        echo "offset: the fine pass missed the flip, sweeping +/-15 mV in 0.75 mV steps"
        let vbegin = -15
        let vinc = 0.75
        let nstep = 41
      else
        echo "offset: the sweep does not start low and end high (missing $&missing)"
        let failed = 1
        let done = 1
      end
    end
  end
  let pass = pass + 1
end

if failed = 0
  echo "offset_mv = $&threshold"
  echo "offset: $&flips changes of decision across the last pass, $&pass passes"
end
.endc
.end
