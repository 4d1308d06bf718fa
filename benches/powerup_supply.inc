* hemwin power-up: the supply, clock and power-down of both power-up decks
*
* VDD climbs slowly through the BIASOK trip with PD low and CLK running, as in a slow
* power-up of the buck converter's controller. It starts at 1.3 V, below every trip
* seen in the startup bench's mismatch runs (1.45 V lowest), where the logic already
* holds its state, so the deck can set the sequencer's state there. It then steps in
* 30 ns to 1.48 V, 45 mV below the trip at ss_cold without mismatch (about 1.525 V),
* where the power-up rows run. The slow part, 85 mV/us, lets the sequencer's ten
* cycles pass within 35 mV of the trip, so VALID rises close to the lowest supply at
* which it could rise in a millisecond ramp. The deck's own ramp sets VDD; the
* corner's supply is not used.
Vsupply vdd 0 pwl(0 1.3 30n 1.48 1677n 1.62 1717n 1.8)

* CLK comes from the controller's own 1.8 V supply, with 1 ns edges
Vclk clk_src 0 pulse(0 1.8 0 1n 1n 19n 40n)

* PD is held low from the start
Vpd pd_src 0 0
