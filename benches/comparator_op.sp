comparator operating point in auto-zero

* supply, phases held in auto-zero with the latch in reset
vdd vdd 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vlat lat 0 0
vlatb latb 0 {vdd}
vpdb pdb 0 {vdd}

* bias stand-in: 30 uA into a W=10 L=1 diode gives VBN, VCMI 0.25 V and VCML 0.4 V above it
xrtop vdd vcml 0 sky130_fd_pr__res_high_po w=1 l={(vdd - 1.15)/30u/320}
xrml vcml vcmi 0 sky130_fd_pr__res_high_po w=1 l=15.6
xrmi vcmi vbn 0 sky130_fd_pr__res_high_po w=1 l=26
xbn1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 mf=1
xcmi vcmi 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1
xcml vcml 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1

* tap and VFB at the middle of the window
vtap tap 0 0.8
vfb vfb 0 0.8

xdut vdd 0 vfb tap vbn vcmi vcml p1 p1b p1e p1eb p2 p2b lat latb pdb d hemwin_comparator

.control
set num_threads=1
op

* headroom of the pair and the tail
let vds_pair = v(xdut.outa) - v(xdut.tailn)
let vdsat_pair = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin = vds_pair - vdsat_pair
let vds_tail = v(xdut.tailn)
let vdsat_tail = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = vds_tail - vdsat_tail
echo "pair_vds_minus_vdsat = $&pair_margin"
echo "tail_vds_minus_vdsat = $&tail_margin"

* differential gain of the diode-loaded pair
let gm_in = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm_load = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_in = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
let gds_load = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[gds]
let gain = gm_in / (gm_load + gds_load + gds_in)
echo "preamp_gain = $&gain"
echo "vcmi = $&v(vcmi)"
echo "vcml = $&v(vcml)"
echo "vbn = $&v(vbn)"
.endc
.end
