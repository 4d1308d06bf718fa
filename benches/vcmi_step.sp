hemwin VCMI under a supply step, with the array's load and phases

.include $ROOT/benches/probe_fixture.inc

* VFB at the centre of code -1
Vvfb vfb_src 0 0.8025

* supply step
* The step goes up from the 1.62 V corners, so the supply stays in range, and down elsewhere.
* Its edge starts 4 ns after the clock edge at 140 ns, once P1E has fallen at every corner, so that the next sampling
* instant reads VCMI one clock period after the step.
.param step_size={vdd < 1.63 ? 0.1 : -0.1}
Vsupply vdd 0 pwl(0 {vdd} 144n {vdd} 146n {vdd + step_size})

.control
set num_threads=1
save v(vdd) v(p1e) v(vcmi)
tran 50p 265n

* clear every figure so that a failed meas leaves its mark
let t_before = -1
let t_after = -1
let t_end = -1
let t_last = -1
let vcmi_before = -1e3
let vcmi_after = -1e3
let vcmi_end = -1e3
let vcmi_last = -1e3

* find the sampling instants, where P1E falls
* The one just before the step is the fourth, the one a clock period after the step the
* fifth, and the last two close the run.
let p1e_level = v(p1e) - v(vdd) / 2
meas tran t_before when p1e_level=0 fall=4
meas tran t_after when p1e_level=0 fall=5
meas tran t_last when p1e_level=0 fall=6
meas tran t_end when p1e_level=0 fall=7
meas tran vcmi_before find v(vcmi) at=$&t_before
meas tran vcmi_after find v(vcmi) at=$&t_after
meas tran vcmi_last find v(vcmi) at=$&t_last
meas tran vcmi_end find v(vcmi) at=$&t_end
let times_found = (t_before gt 130n) & (t_before lt 144n) & (t_after gt 146n) & (t_after lt 186n) & (t_end gt t_last) & (t_last gt t_after)
let levels_found = (vcmi_before gt 0.3) & (vcmi_after gt 0.3) & (vcmi_last gt 0.3) & (vcmi_end gt 0.3)

* compare each clock period after the step with the one before it
* Both are read on one 50 ps grid, so the array's own ripple in each period cancels and
* what is left is the step's effect at every phase. The grid lives in a plot of its own,
* so the peak comes back to this plot through a variable.
let first = floor(t_before / 50e-12 + 0.5) + 1
set first_index = "$&first"
set tran_plot = "$curplot"
linearize v(vcmi)
let grid = length(time)
let period = 800
let first = $first_index
let low = first - period
let high = first - 1
let reference = v(vcmi)[low,high]
let peak = -1
let blocks = 0
let start = first
while start + period le grid
  let stop = start + period - 1
  let excursion = vecmax(abs(v(vcmi)[start,stop] - reference))
  if excursion gt peak
    let peak = excursion
  end
  let blocks = blocks + 1
  let start = start + period
end
set peak_value = "$&peak"
set block_count = "$&blocks"
setplot $tran_plot
let peak = $peak_value
let blocks = $block_count
let first = $first_index

* report what was found, and give no figure for a measurement that did not happen
echo "sampling instants $&t_before s before the step, $&t_after s after it, $&t_end s at the end"
echo "VCMI $&vcmi_before V before the step, $&vcmi_after V after one period, $&vcmi_last V and $&vcmi_end V at the end"
if times_found & levels_found & (blocks ge 3) & (first gt 800)
  let settled = abs(vcmi_end - vcmi_before) * 1e3
  let recovery = abs(vcmi_after - vcmi_end) * 1e3
  let drift = abs(vcmi_end - vcmi_last) * 1e3
  let peak_mv = peak * 1e3
  echo "vcmi_step_peak_mv = $&peak_mv"
  echo "vcmi_step_settled_mv = $&settled"
  echo "vcmi_step_recovery_mv = $&recovery"
  echo "vcmi_step_drift_mv = $&drift"
else
  echo "sampling instants or VCMI not found: no step figure"
end
rusage time
.endc
.end
