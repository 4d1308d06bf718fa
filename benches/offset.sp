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
* VFB follows one of two stimuli, each with 1 ns ramps and a level a cycle:
* - sar = 1: a binary search of 8, 4, 2 and 1 mV steps from the tap, each step set by the
*   decision before it (copied without load and held on a capacitor through an ideal
*   switch) and applied in P1, 8 ns before the sampling instant; then a staircase of
*   0.75 mV steps in P2 from 3 mV below the estimate that the search leaves, from 310 ns;
* - sar = 0: a staircase in P2 from vstart in steps of vstep, from tfirst.
* The comparator samples at each CLK fall and decides at the next CLK rise, so a level
* applied at 150 ns + 40 ns i in P2 is sampled at 180 ns + 40 ns i and its decision is in D
* from about 203 ns + 40 ns i; D is read at 230 ns + 40 ns i. The search's staircase starts
* at i = 4.
* The bias starts at its operating point and VCMI is within about 0.6 mV of its final value
* by 150 ns at ss_hot, so the first staircase level is applied at 150 ns.
.param sar=1 vstart=-15m vstep=3m tfirst=150n
.param sar_fine_mv=0.75 sar_fine_below_mv=3
bdcopy dcopy 0 v = v(d)
.model sarhold sw vt=0.5 vh=0 ron=10 roff=1e15
* decision held at 170.8 ns is that on the sample at 140 ns, at the search's first level
vsar0 gsar0 0 pulse(0 1 170.8n 0.1n 0.1n 0.4n 1)
vsar1 gsar1 0 pulse(0 1 210.8n 0.1n 0.1n 0.4n 1)
vsar2 gsar2 0 pulse(0 1 250.8n 0.1n 0.1n 0.4n 1)
vsar3 gsar3 0 pulse(0 1 290.8n 0.1n 0.1n 0.4n 1)
ssar0 dcopy held0 gsar0 0 sarhold
ssar1 dcopy held1 gsar1 0 sarhold
ssar2 dcopy held2 gsar2 0 sarhold
ssar3 dcopy held3 gsar3 0 sarhold
chold0 held0 0 1p
chold1 held1 0 1p
chold2 held2 0 1p
chold3 held3 0 1p
* a decision high means VFB above the threshold, so the next level is lower
.func above(x) {x > vdd / 2 ? 1 : 0}
.func ramp1n(t0) {min(1, max(0, (time - t0) / 1n))}
.func stair(t0) {floor(max(time - t0, 0) / 40n) + min(1, max(time - t0, 0) / 1n - 40 * floor(max(time - t0, 0) / 40n))}
bfbs fbs 0 v = 0.8 + (1 - sar) * (vstart + vstep * stair(tfirst))
+ + sar * 1m * (-8 * (2 * above(v(held0)) - 1) * ramp1n(171.5n) - 4 * (2 * above(v(held1)) - 1) * ramp1n(211.5n)
+   - 2 * (2 * above(v(held2)) - 1) * ramp1n(251.5n) - (1 * (2 * above(v(held3)) - 1) + sar_fine_below_mv) * ramp1n(310n)
+   + sar_fine_mv * stair(350n))
xrfb fbs vfb 0 sky130_fd_pr__res_high_po w=1 l=3.1

* comparator under test, D into a logic input
* the switches' well on vdd: the array filters it, and this bench's supply is steady
xdut vdd 0 vdd vfb tap vbn vcmi vcml p1 p1b p1e p1eb p2 p2b lat latb pdb d hemwin_comparator
cload_d d 0 5f

.control
set num_threads=1
save v(vdd) v(d) v(lat) v(vbn) v(fbs)

* search the threshold: a binary search and a 0.75 mV staircase in one run; if that
* staircase does not go from low to high decisions, 3 mV steps over +/-15 mV, then
* 0.75 mV steps across 9 mV around that estimate; a fine pass that misses the flip
* falls back to 0.75 mV steps over the whole +/-15 mV
let pass = 0
let stage = 0
let done = 0
let failed = 0
let vbegin = 0
let vinc = 0.75
let nstep = 9
let first = 4
while done = 0
  if stage > 0
    let vstart_v = vbegin / 1000
    let vstep_v = vinc / 1000
    alterparam sar = 0
    alterparam vstart = $&vstart_v
    alterparam vstep = $&vstep_v
    reset
  end
  let tstop = 200n + 40n * (first + nstep)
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

  * the staircase after the binary search starts from the level that the search applied at 310 ns
  let half = v(vdd)[1] / 2
  if stage = 0
    meas tran fb_first find v(fbs) at=330n
    let vbegin = (fb_first - 0.8) * 1000
    let estimate = vbegin + 3
    echo "offset: the binary search leaves $&estimate mV"
  end

  * read D after the decision on each level k of the pass, at 230 ns + 40 ns (first + k)
  let decision = 0 * vector(nstep)
  let missing = 0
  let k = 0
  while k < nstep
    let tread = 230n + 40n * (first + k)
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

  * choose the next pass; a staircase's first ramp, at tfirst, already adds vstep, so its
  * level vstart + k vstep is sampled at 140 ns + 40 ns k and read at 190 ns + 40 ns k
  let first = -1
  if failed = 1
    let done = 1
  else
    if crossed = 1
      let threshold = vbegin + vinc * (zeros - 0.5)
      if stage = 1
        let vbegin = threshold - 4.5
        let vinc = 0.75
        let nstep = 13
        let stage = 2
      else
        let done = 1
      end
    else
      if stage = 0
        echo "offset: the staircase after the binary search missed the flip, sweeping +/-15 mV in 3 mV steps"
        let vbegin = -15
        let vinc = 3
        let nstep = 11
        let stage = 1
      else
        if stage = 2
          echo "offset: the fine pass missed the flip, sweeping +/-15 mV in 0.75 mV steps"
          let vbegin = -15
          let vinc = 0.75
          let nstep = 41
          let stage = 3
        else
          echo "offset: the sweep does not start low and end high (missing $&missing)"
          let failed = 1
          let done = 1
        end
      end
    end
  end
  let pass = pass + 1
end

if failed = 0
  echo "offset_mv = $&threshold"
  echo "offset: $&flips changes of decision across the last pass, $&pass passes"
end
rusage time
.endc
.end
