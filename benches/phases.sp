hemwin phase order

* supply, clock and power-down
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 40n 1n 1n 19n 40n)
rclk clks clk 50
vpd pd 0 0

* clock generator with the phase loads of 31 comparators (gate load estimate of the offset bench)
xclk vdd 0 clk pd p1 p1b p1e p1eb p2 p2b lat latb clkl pdb hemwin_clkgen
cload_p1 p1 0 0.21p
cload_p1b p1b 0 0.31p
cload_p1e p1e 0 0.83p
cload_p1eb p1eb 0 1.03p
cload_p2 p2 0 0.21p
cload_p2b p2b 0 0.31p
cload_lat lat 0 0.52p
cload_latb latb 0 0.1p
cload_pdb pdb 0 0.2p
cload_clkl clkl 0 20f

.control
set num_threads=1
tran 20p 160n
let half = {vdd}/2

* edges of the third period, CLK rising at 120 ns
meas tran t_clk_rise when v(clk)=half rise=3
meas tran t_clk_fall when v(clk)=half fall=3
meas tran t_lat_rise when v(lat)=half rise=1 from=115n
meas tran t_p2_fall when v(p2)=half fall=1 from=115n
meas tran t_p1e_rise when v(p1e)=half rise=1 from=115n
meas tran t_p1_rise when v(p1)=half rise=1 from=115n
meas tran t_p1e_fall when v(p1e)=half fall=1 from=130n
meas tran t_p1_fall when v(p1)=half fall=1 from=130n
meas tran t_p2_rise when v(p2)=half rise=1 from=130n
meas tran t_lat_fall when v(lat)=half fall=1 from=130n

* gaps between the phases, in ns
let lat_to_p2_end = (t_p2_fall - t_lat_rise)*1e9
let p2_end_to_p1e = (t_p1e_rise - t_p2_fall)*1e9
let p2_end_to_p1 = (t_p1_rise - t_p2_fall)*1e9
let sample_to_p1_end = (t_p1_fall - t_p1e_fall)*1e9
let p1_end_to_p2 = (t_p2_rise - t_p1_fall)*1e9
let track_window = (t_p1e_fall - t_p1e_rise)*1e9
let clk_to_sample = (t_p1e_fall - t_clk_fall)*1e9
print lat_to_p2_end p2_end_to_p1e p2_end_to_p1 sample_to_p1_end p1_end_to_p2 track_window clk_to_sample
rusage time
.endc
.end
