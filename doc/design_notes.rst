Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix. Figures come
from schematic simulations at the corner named, run with ``signoff sim`` or a scratch deck as stated.

Clock generator
---------------

Power-down current of 11.8 uA at ff, 1.98 V, 85 C
   pfet_01v8 at L = 0.15 um leaks about 1.7 uA per 40 um of width there, against 6 nA at L = 0.18 um.
   Every pfet of the generator is drawn at L = 0.18 um, which gives 59 nA (scratch deck at ff, 1.98 V,
   85 C). The edges at ss_cold slowed from 0.25 ns to 0.31 ns.

P2 ended only 1.45 ns after LAT rose at ff_cold
   The delay chain that ends P2 was too short at the fast corner. Its last two stages are drawn at
   L = 1.15 um, which gives 1.67 ns at ff_cold and 3.40 ns at ss_cold (scratch deck, 0.5 pF on every
   phase line).

Bias
----

VBN took 344 ns to settle after PD fell, at tt
   A 0.8 pF MIM sat on VBN beside about 1.2 pF of tail gates and wire. The MIM is now 0.25 pF, and VBN
   settles in 177 ns (startup bench, tt).

BIASOK rose at 1.15 V to 1.36 V during a slow supply ramp
   Only the core current gated BIASOK, so VALID could rise about 0.4 us later while the supply was still
   far below 1.62 V. A supply detector (a pfet diode and a half-core current through res_high_po) now
   gates it too. Its trip is 1.50 V to 1.56 V over the corners without mismatch, with about 40 mV of
   hysteresis (startup bench, 40 us ramp).

Supply trip highest when hot
   The detector's current sink was one W = 1 um device against the W = 2 um core diode, and the two
   tracked differently over corners (narrow-width effect), so the trip spread from 1.47 V to 1.73 V. The
   sink is now two units identical to the core diode, in series.

Power-down current of the detector read 4 nA instead of 0.3 nA
   The sense chain floated in power-down and was still charging when the current was read. A pfet now
   pulls the sense node to VDD in power-down.

BIASOK trip spread of 55 mV over mismatch
   In 20 mismatch samples at ss_cold the supply trip had a sigma of 55 mV, and two samples never set
   BIASOK at 1.62 V. Each millivolt of offset in the detector's sense diode, its current sink or the core
   pair moved the trip by about 9 mV. The core and the sink are now drawn at W = 8 um, L = 4 um (the core
   pfet mirror as series pairs of L = 2 um units), and 30 samples at ss_cold gave a sigma of 26.6 mV, with
   every trip between 1.451 V and 1.555 V (startup bench, 30 samples). The same spread at ss_hot is
   26.8 mV.

VCML at VDD/2 left the latch without decisions at ss_cold
   VCML now comes from three VBN diode units at 9 uA with a res_high_po drop, about VBN + 0.4 V, so it
   follows the latch input pair's threshold.

Codes wrong for the first microsecond after PD fell
   VCMI and VCML were diode replicas fed through tens of kohm, and the array loads them as switched
   capacitors (62 sampling top plates of 89 fF on VCMI, 62 offset-storage far plates of 151 fF on VCML,
   which the latch strobe kicks down by about 0.3 V each cycle). Both were still moving 1.2 us after PD
   fell, while VALID rose at about 540 ns (whole-circuit probe at tt). A moving VCMI changes the charge
   on every replica capacitor each cycle, and the taps supply it, so the ladder bent by up to 4.6 mV at
   tap 16. Native source followers (nfet_03v3_nvt, because a standard or low-threshold follower has no
   headroom at 1.62 V) with 24 uA sinks now drive both nodes, and the whole-circuit probe at tt shows
   tap 16 within 0.8 mV of 800 mV from 600 ns on. The bias block now draws 108 uA at tt.

BIASOK glitch after PD fell
   BIASOK went high for tens of nanoseconds right after PD fell, because the supply-good node read high
   until the core's half-current sink existed. A device now holds it low while the start-up branch is
   active, and a 0.5 pF MIM filters the current sense (startup bench, every corner).

Start-up overshoot of five to ten times the nominal current
   The start-up branch pulled the pfet mirror gate almost to ground. It now gives a weaker kick to the
   mirror gate and a second weak kick to the nfet gate, and t_start_ns fell from 244 to 421 ns to 146 to
   317 ns over the corners (startup bench).

VFB two to four millivolts short of its source at the sampling instant
   At the start of P1 the 31 sampling capacitors move from their taps to VFB with their top plates on
   VCMI, so a full-scale VFB step dumps about 0.2 pC into VCMI. With 3.2 pF there VCMI jumped by about
   35 mV and recovered through the follower with a time constant of about 15 ns, and the current that
   this recovery drew through the capacitors held VFB 2 to 4 mV short of its source at the end of P1
   (convert bench at tt, and a linear RC model of the 1 kohm source, the capacitors and the follower).
   VCMI now has 12.8 pF (four 40 um MIM squares), and the convert bench at tt went from 14 to 6 wrong
   codes.

Latch reset kicked VCML by 0.36 V
   The latch reset at the rise of P1E kicks all 62 latch inputs at once through the gates of the large
   latch input pair, and with 3.2 pF VCML jumped by about 0.36 V. The offset capacitors carried the jump
   onto the preamplifier outputs, which cut off the diode loads, and the outputs still held 2 to 4 %
   of the previous decision when P1E fell (whole-circuit probe at tt, comparator 31: up to 18 mV at the
   preamplifier output after a 150 mV step, about 5.6 mV at the input). VCML now has 12.8 pF too, and
   the convert bench at tt went from 4 to 2 wrong codes. A second equalizer across the latch inputs
   was tried first and did not help (6 wrong codes against 4).

Comparator
----------

Latch reset kick stored as offset and hysteresis, over 3.5 mV
   LAT and P1E fell together, so the latch reset kicked the output offset storage nodes at the
   sampling instant. The latch now also resets, and stops evaluating, while P1E is high, so the kick goes
   into VCML. The latch evaluates from the rise of LAT to the rise of P1E, about 2.5 ns, and the SR latch
   holds the decision for the rest of the period.

Hysteresis of about 1.5 mV from the SR latch
   The SR latch loaded the two latch outputs differently depending on D. Each latch output now drives
   the bottom device of its NAND stack, so its load does not follow D.

Systematic offset of +2 mV from the output equalizer
   Two series switches left their middle node on one preamplifier output, and the strobe's common-mode
   kick of about 160 mV turned that into a differential error. One symmetric switch, driven by a short
   local pulse at the start of P1E, replaces them.

No decisions at ss_cold with VCML at VDD/2
   The strobe pulls the latch input common mode down by about 0.3 V, which switched the latch input pair
   off. The latch needs VCML of about 1.1 V at ss_cold. The preamplifier's diode loads were also too
   strong (outputs at 0.25 V), and are now drawn at L = 1.4 um.

Power-down current of 92 nA in each comparator at ff, 1.98 V, 85 C
   The SR latch and equalizer pull-ups were pfet_01v8 at L = 0.15 um with VDD across them. They are now
   drawn at L = 0.18 um, and one comparator draws 3.7 nA there (scratch deck, all phases in their
   power-down state).

Offset of 4.2 mV (3 sigma) against a 3.0 mV limit, first attempt
   A scratch run that shifted one gate at a time by a fixed voltage, scaled to one sigma of each pair,
   split the input-referred sigma of 1.4 mV at tt into the latch input pair (0.75 mV, divided by a
   preamplifier gain of only 2.6), the preamplifier offset left unsettled when P1E falls (about 0.9 mV,
   because the preamplifier settles with a time constant of about 10.6 ns in a P1E window of 15.5 ns)
   and the latch's cross-coupled nfet pair (0.71 mV). The cross-coupled pair is now four times larger
   (W = 2 um, L = 0.3 um), which kept tau_r at 57 ps at tt and 74 ps at ss_cold (regen bench). The
   offset is still open (10 samples at tt gave a 3 sigma of about 6.9 mV once the real bias fed the
   bench), and the two larger shares need more preamplifier gain and settling, which is the next
   attempt.

Power-down current of 3.5 uA at ss, 1.62 V and 85 C
   A split of the supply by block (scratch copy of the top level with a zero-volt source on each
   block's VDD) showed 2.9 uA in the array, still falling through the window. In power-down the diode
   loads charged the preamplifier outputs in weak inversion for microseconds, and once those were held,
   the latch inputs, kicked above VDD, sank and drew their charge through the offset capacitors from
   the held outputs. A pfet now holds each preamplifier output at VDD in power-down and an nfet holds
   each latch input at VSS, from a local inverter of PDB. The pd bench gave 0.66 uA at ss_hot, 1.62 V
   and 0.62 uA at ff, 1.98 V, 85 C, about a fifth of it the ladder charging towards VRP.

Ladder bent by the switched parasitics of the comparators
   The threshold reads at tt gave -1.06 mV at tap 1 and -1.83 mV at tap 8 (make thresholds, the
   design before the fixes below). Each comparator's sampling branch takes about 12 fF times its
   tap-to-VFB difference from the tap every cycle (the input pair's gate in series with the sampling
   capacitor, and the switch junctions), which by a hand sum over the ladder's transfer resistances
   bends the ladder by up to 6 mV at tap 16 after a long stay at a window end. The segments are now
   1.5 kohm and the input pair is drawn at W = 1 um, L = 0.25 um, whose offset the output offset
   storage removes; the convert bench at tt went from 6 to 4 wrong codes. The threshold reads of the
   final design (make thresholds, tt, 2026-12-25) moved little: -1.10 mV at tap 1, -1.77 mV at tap 8,
   -0.18 mV at tap 24, and the decisions at taps 16 and 31 toggle more than once across the 0.25 mV
   steps, so the post script reads no threshold there. The bend is therefore not the main part of
   these errors; the carried decision below is the better candidate, and the threshold errors stay
   open with the function rows.

Wrong codes at typical after the largest steps, three attempts
   The function bench at tt (signoff sim convert --corner tt, schematic) is still not free of wrong
   codes. The wrong codes come after the largest VFB steps and after the rests at the window ends, and
   always lie on the side of the step: the comparator that decides sees VFB 4 to 5 mV further along the
   step than VFB is at the sampling instant. A whole-circuit probe at tt read the preamplifier output
   at the end of P1E and found 2 to 4 % of the previous decision stored there.
   Attempt 1 took VCMI to 12.8 pF (14 to 6 wrong codes). Attempt 2 drew the ladder at 1.5 kohm and the
   input pair smaller (6 to 4). Attempt 3 took VCML to 12.8 pF (4 to 2). Further variants, each run
   once in the same bench at tt, did not help: a second equalizer across the latch inputs (6), offset
   capacitors of 75 fF (3), the same with an equalizer 2 um wide (6), an equalizer pulse twice as long
   (8, and 9 with 75 fF), sampling capacitors of 60 fF (7), and diode loads of W = 0.42, 0.5, 0.6, 1.26
   and 1.68 um against the 0.84 um drawn (7, 5, 1, 5 and 8 wrong codes; the 1.68 um loads also gave a
   three-sigma offset of 11.9 mV over 10 samples at tt). The count moves
   by several codes for small changes, so the design keeps the drawn loads, with 2 wrong codes, and
   the row stays open. The next step is a preamplifier whose output settles in the auto-zero phase
   with margin, so that no decision is carried into the next sample.

Supply ripple phase sweep
   make ripple-sweep (schematic, tt, 2026-12-25) moves both edges of the 100 mV supply square wave
   across the clock period in 2 ns steps, with the converter awake from the operating point and five
   middle codes, and reads the middle tap against VFB at each sampling instant. The worst deviation
   was 10.2 mV with the edge at 0 ns, rising to 14.0 mV with the edge at 20 ns, just before the
   sampling instant, and 12.2 to 12.8 mV beyond it; 3 to 7 of the 12 judged codes were wrong at every
   phase. The ripple deck now puts its edges at 20 ns. The deviation is far above the 0.5 mV of the
   ripple budget line, so the ripple rows stay open; the carried decision of the function rows adds to
   it.

Logic
-----

An isolation buffer in the synthesised netlist
   abc picked sky130_fd_sc_hd__lpflow_isobufsrc_1. The synthesis script excludes the lpflow, clock-gate,
   probe and buffer cells.

Full adders mapped as two cells
   abc maps single-output cells only, so each adder of the ones counter became xor3 and maj3 (36
   transistors). The script extracts the adders first and maps them to the 28-transistor fa_1.

Benches
-------

The start-up deck stopped with "ambiguous output redirect"
   ``>`` inside an ngspice control expression is read as a redirection. The decks use ``gt`` and ``lt``.

Whole-circuit runs took over 20 CPU minutes for 1.3 us
   A transient step of 0.1 ns also set the largest time step, so ngspice took at least 13,000 points, and
   the default sparse solver spent a third of its time in factoring. The decks now ask for 1 ns, which
   ngspice still cuts at every edge, and use KLU, which halved the analysis time of a 100 ns probe at tt.

VFB read off at the sampling instant
   The code judge read VFB where P1E crossed half the supply. By then the phase edges had already kicked
   VFB by up to 30 mV through the P1 gates, which were still closed, so correct codes were judged wrong.
   The judge then read VFB at the CLK fall that starts the sampling edge, but the generator's delay puts
   P1EB's first movement a few nanoseconds later, and VFB had not finished settling from its own step in
   between. The judge now reads VFB 0.1 ns before P1EB passes 10 % of the supply, where the sampling edge
   begins, so the kick that follows counts as the converter's own error.

The power-up deck ran over 50 CPU minutes at tt
   Its first form started VDD at 1.0 V and drew CLK from a behavioural source that followed VDD, and
   after 54 CPU minutes it had not finished 2.4 us (signoff sim powerup_full at tt, stopped). A 300 ns
   cut of the new form took 76 s of analysis at tt, where the old form had not finished it after 5 CPU
   minutes. The deck now starts at 1.3 V, below every BIASOK trip seen, with CLK from a plain 1.8 V
   pulse source, and the whole 2.4 us takes about 18 CPU minutes at
   ss_cold (CI signoff run).

The threshold deck was refused
   signoff checks that a deck uses each parameter it sets as {name}; the deck used threshold_tap only
   inside an expression, so the run stopped before simulating. The deck now reads it once as
   {threshold_tap} into its own parameter.

The offset bench read no value for comparators that toggle
   The bench took the offset at the one change of decision across its VFB staircase, so a comparator
   whose decisions toggled near its threshold (the carried decision of the function rows) read no value,
   and samples beyond +/-9 mV read none either. The bench now sweeps +/-15 mV in 0.75 mV steps and takes
   the offset from the count of low decisions, which equals the old reading when there is one change,
   and echoes how many changes it saw. 19 of the 120 samples still fall outside the sweep at ss_hot
   and ss_cold (CI signoff run), so the row reads no value there and stays open.

CI exited 1 after an open sign-off
   The loop that logs each run's analysis time ran under pipefail, and grep found no analysis time in
   the offset, regen and startup logs, which stopped the script (fresh-clone .ci/run of 2026-12-25).
   The loop now logs those runs as having no analysis time.
