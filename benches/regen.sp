comparator regeneration time constant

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

* bias stand-in: 30 uA into a W=10 L=1 diode gives VBN, VCMI 0.25 V and VCML 0.4 V above it
xrtop vdd vcml 0 sky130_fd_pr__res_high_po w=1 l={(vdd - 1.15)/30u/320}
xrml vcml vcmi 0 sky130_fd_pr__res_high_po w=1 l=15.6
xrmi vcmi vbn 0 sky130_fd_pr__res_high_po w=1 l=26
xbn1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=1
xcmi vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1
xcml vcml 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1

* tap through a ladder-like source, VFB through 1 kohm, stepped around the tap in P2
vtap taps 0 0.8
xrtap taps tap 0 sky130_fd_pr__res_high_po w=1 l=3.1
xctap tap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1
vfbs fbs 0 pwl(0 0.8 70n 0.8 71n 0.8005 110n 0.8005 111n 0.7995 150n 0.7995 151n 0.801 190n 0.801 191n 0.799)
xrfb fbs vfb 0 sky130_fd_pr__res_high_po w=1 l=3.1

* comparator under test, D into a logic input
xdut vdd 0 vfb tap vbn vcmi vcml p1 p1b p1e p1eb p2 p2b lat latb pdb d hemwin_comparator
cload_d d 0 5f

.control
set num_threads=1
save v(vdd) v(lat) v(xdut.oa) v(xdut.ob) v(d)
tran 10p 280n

* grow the latch output difference from 50 mV to 400 mV after each strobe
let diff = abs(v(xdut.oa) - v(xdut.ob))
let half = v(vdd)[1] / 2
let worst = 0
let found = 0
let tstrobe = 0
let tlow = 0
let thigh = 0
foreach k 3 4 5 6
  meas tran tstrobe when v(lat)=$&half rise=$k
  if tstrobe > 0
    let tfrom = tstrobe
    let tto = tstrobe + 2.4e-9
    meas tran tlow when diff=0.05 rise=1 from=$&tfrom to=$&tto
    meas tran thigh when diff=0.4 rise=1 from=$&tfrom to=$&tto
    if thigh > tlow
      let tau = (thigh - tlow) / ln(8)
      echo "strobe $k: tau $&tau"
      let found = found + 1
      if tau > worst
        let worst = tau
      end
    end
    let tlow = 0
    let thigh = 0
  end
  let tstrobe = 0
end

if found = 4
  let tau_ps = worst * 1e12
  echo "tau_r_ps = $&tau_ps"
else
  echo "regen: latch growth found after $&found of 4 strobes"
end
.endc
.end
