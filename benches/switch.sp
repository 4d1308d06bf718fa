comparator input switch resistance

* supply, VFB and tap gates on, the rest of the comparator in auto-zero
vdd vdd 0 {vdd}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 {vdd}
vp2b p2b 0 0
vlat lat 0 0
vlatb latb 0 {vdd}
vpdb pdb 0 {vdd}
vbn vbn 0 0.75
vcmi vcmi 0 1.07
vcml vcml 0 1.25

* VFB and tap at the same level, so every switch sits at zero drain-source voltage
.param vsw=0.8
vfb vfb 0 {vsw}
vtap tap 0 {vsw}

* the switches' well on vdd: the array filters it, and this bench's supply is steady
xdut vdd 0 vdd vfb tap vbn vcmi vcml p1 p1b p1e p1eb p2 p2b lat latb pdb d hemwin_comparator

.control
set num_threads=1
foreach level 0.72 0.88
  alter vfb dc = $level
  alter vtap dc = $level
  op
  * sum the channel conductances of each gate
  let g_vfb = @m.xdut.xmns1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xmps1.msky130_fd_pr__pfet_01v8_lvt[gds]
  let g_tap = @m.xdut.xmns2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xmps2.msky130_fd_pr__pfet_01v8_lvt[gds]
  let g_reset = @m.xdut.xmnz1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xmpz1.msky130_fd_pr__pfet_01v8_lvt[gds]
  let g_replica = @m.xdut.xmnr1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xmpr1.msky130_fd_pr__pfet_01v8_lvt[gds]
  let r_vfb = 1e-3 / g_vfb
  let r_tap = 1e-3 / g_tap
  let r_reset = 1e-3 / g_reset
  let r_replica = 1e-3 / g_replica
  let mv = $level * 1000
  echo "switch at $&mv mV: VFB gate $&r_vfb kohm, tap gate $&r_tap kohm, replica P1 gate $&r_replica kohm"
  if $level = 0.72
    echo "r_vfb_720_kohm = $&r_vfb"
    echo "r_tap_720_kohm = $&r_tap"
    echo "r_replica_720_kohm = $&r_replica"
  else
    echo "r_vfb_880_kohm = $&r_vfb"
    echo "r_tap_880_kohm = $&r_tap"
    echo "r_replica_880_kohm = $&r_replica"
  end
end
echo "r_reset_kohm = $&r_reset"
.endc
.end
