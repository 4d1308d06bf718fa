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
* step VFB by 0.75 mV a cycle with 1 ns ramps in P2, from 15 mV below the tap
* The staircase starts at 470 ns, after the bias start-up, which takes up to about 320 ns.
.param vstart=-15m vstep=0.75m tfirst=470n
bfbs fbs 0 v = 0.8 + vstart + vstep * (floor(max(time - tfirst, 0) / 40n) + min(1, max(time - tfirst, 0) / 1n - 40 * floor(max(time - tfirst, 0) / 40n)))
xrfb fbs vfb 0 sky130_fd_pr__res_high_po w=1 l=3.1

* comparator under test, D into a logic input
xdut vdd 0 vfb tap vbn vcmi vcml p1 p1b p1e p1eb p2 p2b lat latb pdb d hemwin_comparator
cload_d d 0 5f

.control
set num_threads=1
save v(vdd) v(d) v(lat)
tran 0.5n 2160n

* read D after the decision on each step, the first step is sampled at 460 ns
let half = v(vdd)[1] / 2
let nstep = 41
let decision = 0 * vector(nstep)
let missing = 0
let k = 0
while k < nstep
  let tread = 510n + 40n * k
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
if missing = 0 & decision[0] = 0 & decision[nstep - 1] = 1
  let offset = -15 + 0.75 * (zeros - 0.5)
  echo "offset_mv = $&offset"
  echo "offset: $&flips changes of decision across the sweep"
else
  echo "offset: the sweep does not start low and end high (missing $&missing)"
end
.endc
.end
