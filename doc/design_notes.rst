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

The ff_cold decks took twice the analysis time of the tt decks
   At ff and -40 C the kit's nfet_01v8 model for a finger of 7 um or more at L = 0.15 um needs far more
   Newton iterations than the other widths. A 100 ns cut of the analog blocks without the logic (the tap
   probe fixture at ff_cold, scratch deck) took 4509 transient iterations against 1932 at ff and 27 C.
   Drawing the clock generator's nfets at L = 0.18 um brought it to 2351, and the same change in the
   comparator did nothing, so it is the nine 16 um line drivers and the 8 um PDB driver, each drawn in two
   8 um fingers or one. They are now drawn in 2 um fingers (nf = 8 and 4), as they would be laid out, which
   gave 2957 iterations and leaves the drive as it was: every phase edge of the phases bench moved by at
   most 12 ps at the four corners (signoff sim phases, schematic, 2026-12-26). The convert deck at ff_cold
   then took 1289 s of analysis against 2052 to 2566 s in the last three CI runs, and read 25 wrong codes
   against 22 (signoff sim convert --corner ff_cold, schematic, 2026-12-26, with other runs sharing the
   machine). The ff_cold codes already sit about half an LSB off (the comparator, below), so a few of them
   move with any small change, and the threshold row is where that shift is followed.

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

Taps 3 to 6 mV off their static value after a jump and under the supply edge
   make probes runs two decks with the analog blocks awake at every corner: VFB held at a code centre
   under the 100 mV supply square wave, and a 155 mV VFB jump and back. Each prints VCMI and Vtap - VFB
   at every sampling instant for taps 1, 16 and 31. With the drawn design the worst deviation from the
   static value is (make probes, schematic, 2026-12-25):

   .. list-table::
      :header-rows: 1
      :widths: 14 12 14 14 14 18

      * - corner
        - probe
        - tap 1, mV
        - tap 16, mV
        - tap 31, mV
        - VCMI excursion, mV
      * - tt
        - ripple
        - -3.61
        - -4.16
        - -4.43
        - 17.4
      * - ss_hot
        - ripple
        - -4.08
        - -5.54
        - +4.95
        - 25.4
      * - ss_cold
        - ripple
        - -3.99
        - -5.23
        - -4.82
        - 22.6
      * - ff_cold
        - ripple
        - +2.86
        - +3.06
        - +3.72
        - 14.6
      * - tt
        - jump
        - +0.56
        - -5.44
        - +0.55
        - 14.4
      * - ss_hot
        - jump
        - +2.31
        - -4.28
        - +2.33
        - 15.4
      * - ss_cold
        - jump
        - +2.37
        - -3.68
        - +2.35
        - 15.6
      * - ff_cold
        - jump
        - -0.35
        - -5.31
        - -0.36
        - 12.2

   The requirement is 0.5 mV. Six attempts on the bias, each on the same probes at tt, did not reach it
   (schematic, scratch copies of the signoff deck for A1, A2, A4 and A5). The figures are for the
   comparator with 3 um reset gates, before the drawn design.

   - A1, the class-AB VCMI driver with 12.8 pF: jump 6.15 mV against 5.84 mV. Its output conductance
     hardly rises for an excursion this small, and VCMI still recovers over about 45 ns.
   - A2, the same with 3.2 pF: jump 5.17 mV, but the supply edge then moved VCMI further and the ripple
     probe read 5.82 mV against 4.76 mV.
   - A3, the VBN mirror's sink stacked or self-cascoded: VCMI moved 10.6 and 8.2 mV per 100 mV of supply
     against 14.7 mV, but the self-cascode's lower device runs in triode and sets VCMI within 25 mV per
     0.2 um of width.
   - A4, the replica copies taken from the core gate: 6.3 mV per 100 mV and 12 uA less, ripple 4.30 mV,
     but start-up slowed to 356 ns at ss_hot, and the ss_hot probe read 28.9 mV. That run started with
     the clock disabled (benches, below), so A4 is not ruled out, and it still needs the wakeup bench.
   - A5, A4 with a follower twice as strong: jump 5.32 mV for 24 uA more.
   - A6, the mirror's sink as two stacked columns: ripple 4.31 mV at tt, but the jump read 5.99 mV.

   With VCMI replaced by an ideal source at its static value (a diagnosis, not a design), the jump
   error rose to 10.45 mV and the ripple error fell to 2.90 mV at tt. The jump residue is therefore
   the taps' own recovery through the ladder's slowest mode from the charge the comparators draw, which
   follows VFB, and the bias block is left as it was.

VCMI followed the supply by 17 mV per 100 mV, from 3.3 V native followers
   The first VCMI and VCML drivers were nfet_03v3_nvt followers, outside the specification's 1.8 V
   devices, and VCMI moved with VDD and drifted back over about 50 ns, which pumped every tap at each P1E
   rise (review H1). Both drivers are now built from 1.8 V devices. VCMI comes from a pfet_01v8_lvt
   source follower whose gate is referred to VSS: the replica of one input device over a tail stand-in
   gives VCMR, a pfet_01v8_lvt diode shifts it down to VCMG, and the follower, at four times that diode's
   density, shifts it back up, fed by a cascoded copy of a pfet_01v8_lvt mirror whose gates carry
   capacitors to VDD. VCML comes from a flipped follower, because an nfet follower cannot reach it from a
   gate below VDD at ss_cold and the latch strobe needs a driver that sources. The new vcmi_step bench
   (the analog blocks awake, a 100 mV supply step) read a settled shift of 17.88 mV and a peak of 20.06 mV
   with the old drivers at tt, and 2.26 mV and 4.55 mV with the new ones (signoff sim vcmi_step,
   schematic, 2026-12-26). Every current of the bias comes from the constant-gm core, whose current
   moves 0.9 % per 100 mV, and the replica and the follower pair turn that into 2.0 to 2.7 mV per 100 mV,
   so the rows (1 mV settled, 2 mV peak, 0.2 mV one period later) are not met. Attempts, each as VCMI
   per 100 mV of supply at DC on scratch decks:

   - pfet_01v8 copies with cascodes and the old resistor stand-in for the tail: 4.8 mV at tt, and at
     ss_cold the mirror gave 8 uA for 12 uA, which led to the lvt mirror.
   - The lvt mirror with a follower of VBN as tail stand-in and the follower pair at equal density:
     1.8 to 2.0 mV, but VCMI at 0.84 to 0.90 V, too low for the tail.
   - The level-shift diode's sink from an uncascaded copy, to cancel the supply term: 0.9 to 1.05 mV at
     L = 1 um, but -1.9 to -0.25 mV at L = 0.5 um, too fragile to keep.
   - A 64 um follower and a wider mirror cascode: 1.5 to 1.9 mV, with VCMI at 0.95 to 1.0 V, too low.

   Five faults were met on the way. The step first fell on the sampling instant, so the bench's step
   starts 4 ns after the clock edge. ngspice refuses ``50p`` inside ``let``, and after ``linearize`` the
   transient's vectors are out of reach, so the bench passes values through ``set`` variables. An lvt
   output device left the VCML loop's follower 0.07 V of VDS, so the output device is standard threshold.
   A 146 kohm resistor across the output gate took more than its sink and left VCML following VDD one
   for one, so the sink is 24 uA with 97 kohm. With the follower's well on the grounded VCML the drain
   junction conducted from the loop node in power-down (55 uA), so those wells are on VDD and a switch
   lifts the follower gate in power-down.

VCMI took 1.2 to 1.7 us to settle after PD fell with the pfet follower
   The follower sources only its 27 uA copy into 12.8 pF, and VCMG itself is valid only once the PGR
   mirror is up, 320 ns after PD falls at tt and 480 to 520 ns at ss_cold. The wakeup bench at ss_cold then
   read 1190 ns to the first VALID code within 1 LSB against 711.6 ns before, and 14 wrong codes of 14
   (signoff sim wakeup --corner ss_cold,tt, schematic, 2026-12-26). An nfet charger with its gate on VCML
   did nothing, because VCML is low until PGR is up too and the charger's body effect leaves it 0.6 V
   short. A boost now lifts VCMI while it is below its target during the wake-up. A slice of the
   follower with its own one-unit sink trips it: while the slice is short of its unit, a pfet of 20 times
   a diode fed from two VBN units pulls VCMI up (about 80 uA at tt and 54 uA at ss_cold), and it switches
   itself off near the target, where a hold now keeps it off (below, the VCMI boost fired during
   conversion). The wakeup bench reads 551, 670, 711.6 and 510.9 ns at tt, ss_hot, ss_cold and ff_cold,
   with 0, 3, 1 and 19 wrong codes after VALID (0, 2, 0 and 19 before the new bias), VCMI settles within
   2 mV in 600 to 920 ns on the startup bench, and a 100 uA, 40 ns sink on VCMI fired the
   boost once, with 10 to 17 mV of overshoot, and never in 1.5 us of idle clocked running (signoff sim
   wakeup, startup and vcmi_load at four corners, schematic, 2026-12-26). The variants met on the way:
   a boost nfet with its gate on VDD stalled at 0.86 V at ss_cold; a pfet boost straight from an inverter
   gave 20 uA at ss_cold and would pass about 1 mA at ff_cold, so its current is mirrored from VBN; a
   W = 20 um boost overshot by 33 mV at tt through its gate charge; a 2 um slice with a weak pull-down
   chattered and held VCMI 25 to 40 mV high; a doubled follower copy settled faster but moved VCMI down
   10 mV for 27 uA more. VCMI's last millivolts still follow the core's slow settling, 7.6 mV of PG
   between 320 and 800 ns at ss_cold, which is what keeps it from settling to 0.5 mV within 400 ns.

The VCMI boost fired during conversion and lifted every tap, at tt
   The boost's slice trips about 7 mV below VCMI's rest of 1.044 V at tt, and a VFB fall of 95 mV or
   more pulls VCMI that far at the next P1E. The boost then fired in the compare phase and lifted VCMI
   by about 15 mV, and the next P1E carried the lift into every tap through the replica capacitors.
   After the codes 3, -14, 12 and -3, taps 12 to 20 stood 3.0 to 3.2 mV high at the last sampling
   instant, against 2.5 mV of room at a code centre (tap probe of the analog blocks, scratch deck at tt,
   schematic), and the convert deck read -2 for -3, with the boost firing in 4 of its 57 judged cycles
   (signoff sim convert at tt, schematic, 2026-12-27, on the design before the change). The old function
   stimulus missed it because its large rises all land at the top of the window, where taps 28 to 31
   sit beside VRP and move little.

   An inverter on BG and two nfets in series, MN67 on its output and MN68 on BIASOK, now hold BG low
   from its first fall with BIASOK high until BIASOK falls again, in power-down or below the supply
   trip, so the boost acts only while the converter wakes. The same probe reads taps 12 to 20 at +0.53
   to +0.68 mV, and the convert deck at tt fires the boost in none of its cycles and reads both
   sequences right. The wake-up is unchanged: the hold sets at 359 ns at tt and 549 ns at ss_cold, where
   the boost stopped by itself before, and the wakeup deck reads 551 and 711.6 ns with 0 and 1 wrong
   codes, as before (scratch copy of the wakeup deck with the bias nodes saved, tt and ss_cold,
   schematic, 2026-12-27). A 100 uA, 40 ns sink on VCMI no longer fires it: VCMI dips by 189 to 225 mV
   and comes back within 0.5 mV in 680 to 880 ns on the follower alone, with 0.03 to 0.45 mV of
   overshoot (make vcmi-load, schematic, 2026-12-27). That is about twice the charge that the array
   draws when VFB falls from the window to 0 V.

   The offset bench's samples read afresh with the four new devices in the netlist. With MN68's gate
   tied to VSS, so that the hold never acts, the 30 samples at tt read -4.12 to +5.02 mV (mean and
   3 sigma, signoff sim offset, schematic, 2026-12-27) against -4.30 to +4.25 mV on the design before,
   with each of the first five samples different, and with the hold they read -4.44 to +5.29 mV
   (clean-clone .ci/run at 2e33fc7). The hold itself moved 2 of those 5 samples by 0.75 mV, the step of
   the bench's staircase.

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

Preamplifier gain of 3.1 to 3.6 against 4
   The diode-loaded pair could not reach a gain of 4 without weaker loads and a lower output. The pair
   is now W = 4 um, L = 0.25 um near weak inversion (gm/I of 18 to 24 per side), the diode loads are
   pfet_01v8_lvt at W = 1.68 um, L = 1.4 um, and a cross-coupled pfet of a quarter of the diode's width
   sits beside each diode. Its gate is at the diode voltage, so it is referred to VDD and ripple does
   not change the gain. With the tail at 10.5 uA the gain is 6.27 at tt, 5.65 at ss_hot, 5.32 at
   ss_cold and 6.77 at ff_cold (signoff sim comparator_op at four corners, schematic, 2026-12-25).
   The bench's first gain formula left the cross-coupled pair out and printed 4.79 at tt; it now
   subtracts its transconductance from the load's. The pair was later cut to W = 2 um to lower the
   charge that each comparator draws from its tap (taps bent by the charge, below), which gives 5.51
   at tt, 5.04 at ss_hot, 4.61 at ss_cold and 5.88 at ff_cold (same bench).

Gain, COS, latch pair and tail, chosen together
   The table gives the choices and their lines at the worst corner. Gain, gm and the tail current are
   from signoff sim comparator_op at four corners (schematic, 2026-12-25, the drawn 2 um pair). The
   offset lines are hand estimates, referred to the input with the input divider (about 0.8) and the
   COS divider (about 0.6), from the kit's Pelgrom slopes (3.4 mV um for nfet_01v8 and 5.5 mV um for nfet_01v8_lvt, per device).
   The noise lines are hand estimates at 27 C. The offset and noise are judged later on the offset row
   and the model's .noise estimate.

   .. list-table::
      :header-rows: 1
      :widths: 20 22 58

      * - choice
        - value
        - offset line, time constant, noise and current
      * - tail
        - 3.5/1 nfet on VBN
        - 10.1 uA (ss_cold) to 12.1 uA (tt) per comparator, 313 to 375 uA for the array
      * - preamplifier pair
        - 2/0.25 nfet
        - gm 94 to 121 uS. Its own offset (6.8 mV sigma) is stored on COS and settles to e^-5 of
          itself within the shortest P1E (13.1 ns at ss_hot, phases bench). Its gate in series with
          CS is part of the charge drawn from the tap, 2.8 fF per volt less than at W = 4 um.
      * - gain
        - diode plus quarter-width cross-coupled pfet
        - 4.61 (ss_cold) to 5.88 (ff_cold), output conductance 18.6 to 22.3 uS
      * - COS
        - 5.5 x 5.5 um MIM, about 64 fF
        - output time constant about 2.2 to 2.6 ns with about 50 fF on each output. Its kT/C, 0.36 mV
          at the latch input, is 0.08 mV at the input.
      * - latch input pair
        - 6/1 nfet
        - 1.9 mV sigma at the latch input, 0.7 mV at the input at ss_cold
      * - latch cross-coupled nfet
        - 2/0.3 nfet_01v8_lvt
        - 10 mV sigma at the latch, reduced by the latch input pair's gain and the preamplifier's.
          tau_r 52 to 75 ps (regen bench).
      * - CS and its replica
        - 5.5 x 5.5 um MIM, about 64 fF
        - kT/C of both sides 0.28 mV rms. With the preamplifier's noise on COS (0.17 mV) the input
          noise is about 0.35 mV rms against 0.5 mV.

Wrong codes at typical, second round
   The wider top-plate reset gates that cleared the comparator's memory put most codes one too low in
   the whole converter. The table lists each variant of the new preamplifier with its wrong codes in
   signoff sim convert (schematic, 2026-12-25) and its memory figure (signoff sim memory).

   .. list-table::
      :header-rows: 1
      :widths: 52 12 12 24

      * - top-plate reset gates and sampling capacitors
        - tt
        - ss_hot
        - memory, worst corner
      * - 3 um gates, 90 fF
        - 30
        - 13
        - 0.14 mV, ss_cold
      * - 3 um gates, 90 fF, 30 kohm in the replica's P1 path
        - 7
        - 22
        - not run
      * - the same with 20 kohm, and with 15 kohm
        - 9 and 9
        - not run
        - not run
      * - 1.5 um gates, 90 fF
        - 13
        - not run
        - 0.47 mV, ss_cold
      * - 0.84 um gates, 90 fF
        - 3
        - 2
        - 1.49 mV, ss_cold
      * - 0.84 um gates, 64 fF, tail 12 uA
        - 2
        - 4
        - 0.83 mV, ss_cold
      * - the same with the tail at 10.5 uA (CI signoff run at 6813eef; the input switches and pair were cut later, below)
        - 2
        - 4
        - 0.90 mV, ss_cold

   A whole-circuit probe at tt with the 3 um gates (scratch copy of the convert deck, comparator 16 and
   taps 1 and 16 saved) showed why. In the 0.8 ns after P1E falls, the signal top plate moved by 23 to
   25 mV and the replica top plate by only 9.5 to 10 mV, and the VFB pin fell by 37 to 117 mV before P1
   opened. All 31 signal plates kick the shared pin together, so their bottom plates follow the kick,
   while each replica plate sits on its own decoupled tap. The released channel charge then lands
   unequally on the two sides. A resistor in the replica's P1 path gave the replica the pin's share of
   the source resistance (31 x 1 kohm), which cut the wrong codes from 30 to 7 at tt, but it made them
   worse at ss_hot and depends on the source resistance of VFB, so it was not kept. The drawn design
   keeps 0.84 um gates and takes the sampling capacitors to 64 fF, so that VFB recovers sooner after a
   jump, and its tail is 10.5 uA for the power row (below). Every wrong code left follows a jump of 70 to 150 mV, and the memory row stays open at the
   slow corners (signoff/pending).

Memory over mismatch at typical
   make memory-mismatch runs the memory bench over 30 fixed-seed mismatch samples at tt (schematic,
   2026-12-25). The memory reads 0.08 to 0.32 mV, and 2 of the 30 samples exceed 0.25 mV, both after
   the -155 mV input. The thresholds of the same samples spread with a sigma of 1.18 mV, which is the
   comparator's offset, which is still open.

Active power of 1.56 mW with the new comparator
   The power bench at tt read 1.559 mW against 1.5 mW (CI signoff run of the design with a 12 uA tail,
   2026-12-25): the clock generator drew 181 uA and the array 571 uA, 27 and 23 uA more than the first
   circuit, for the wider input switches, latch-side reset gates and the equalizer. Three ways back
   were run with signoff sim power and memory (schematic, 2026-12-25). Input switches of 1 um and a
   shorter equalizer pulse gave 1.512 mW, and the same with 0.84 um latch-side reset gates 1.488 mW,
   but the memory rose to 2.29 and 3.89 mV at ss_cold. A tail of 9 uA gave 1.351 mW with the memory at
   about 1 mV at every corner. The drawn tail of 10.5 uA gives 1.455 mW, and the memory is 0.20 mV at
   ff_cold, 0.26 mV at tt, 0.40 mV at ss_hot and 0.90 mV at ss_cold, which stays open.

Memory bench load
   The memory bench models the other 30 comparators as one input network of 30 times their width. Its
   input switches were still drawn at 30 um for the old 1 um gates, so they were taken to 60 um for the
   2 um gates and the 64 fF capacitors, and back to 30 um with the drawn 1 um gates.

Supply ripple phase sweep
   make ripple-sweep (schematic, tt, 2026-12-25) moves both edges of the 100 mV supply square wave
   across the clock period in 2 ns steps, with the converter awake from the operating point and five
   middle codes, and reads the middle tap against VFB at each sampling instant. The worst deviation
   was 10.2 mV with the edge at 0 ns, rising to 14.0 mV with the edge at 20 ns, just before the
   sampling instant, and 12.2 to 12.8 mV beyond it; 3 to 7 of the 12 judged codes were wrong at every
   phase. The ripple deck now puts its edges at 20 ns. The deviation is far above the 0.5 mV of the
   ripple budget line, so the ripple rows stay open; the carried decision of the function rows adds to
   it.

Taps bent by the charge that the comparators draw
   The middle tap's error follows where VFB has been. A copy of the jump probe at tt with a current
   meter on comparator 16's tap (scratch deck, schematic, 2026-12-25) read tap 16 at the sampling
   instant 0.15 mV from its ideal value with VFB in the middle of the window, -5.3 mV after five samples
   at the bottom and +3.6 mV after five at the top, moving between the two with a time constant of
   about 70 ns. A single comparator between an ideal tap and an ideal VFB (scratch deck, tt) draws
   13.6 fF times Vtap - VFB from its tap every cycle, about 4.8 fF of it from the 2 um input switches
   on the bottom plate and 5.6 fF from the 4 um preamplifier gate in series with CS. A linear model of
   the ladder with 31 such loads gives +/-4.8 mV at tap 16 for VFB at either window end, close to the
   probe, against 0.5 mV for the static tap line. This corrects the entry on the ladder above, which
   read the bend from the threshold deck, where VFB sits next to the tap under test and the loads sum
   to little. It is the wrong code at tt after the long rest at the bottom of the window (1581 ns in
   the convert bench). The segments cannot fall much below 1.5 kohm, because the end segments absorb
   the 1 kohm sources and the PD switch.

   Attempts on the comparator (signoff sim convert at each corner, schematic, 2026-12-25; the tap
   charge from the single-comparator deck at tt):

   .. list-table::
      :header-rows: 1
      :widths: 44 12 9 9 9 9

      * - variant
        - tap charge
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - 2 um input switches, 4 um pair (CI signoff run)
        - 13.6 fF
        - 2
        - 4
        - 2
        - 28
      * - 1 um input switches
        - 11.2 fF
        - 1
        - not run
        - not run
        - not run
      * - 2 um pair
        - 10.8 fF
        - 3
        - 4
        - 2
        - 32
      * - 1 um input switches and 2 um pair (drawn, clean-clone CI run at 787369a)
        - 8.9 fF
        - 0
        - 6
        - 5
        - 22
      * - S2 and R2 on a shared ideal 0.8 V node in place of the tap (a diagnosis)
        - not measured
        - 17
        - not run
        - not run
        - not run

   The drawn variant clears tt and draws less power (1.429 mW against 1.455 mW, signoff sim power),
   with a preamplifier gain of 4.61 to 5.88 (signoff sim comparator_op), tau_r of 52.2 to 73.5 ps
   (signoff sim regen) and an offset of 4.46 mV at tt (mean plus 3 sigma, 30 samples), against 4.40 mV
   before. The offset rose at the other corners, to 9.69 mV at ss_hot against 7.08 mV, where one
   sample reads -10.1 mV, 5.86 mV at ss_cold against 4.66 mV and 5.71 mV at ff_cold against 5.34 mV
   (clean-clone CI run at 787369a, 2026-12-25). The offset row was already open and is the next
   step's work, so the drawn variant was kept with this cost written down. Its 1 um gates are
   26.6 kohm at 0.88 V at ss_cold (switch bench), so the sampling network is slower at the slow
   corners: the VFB pin is up to 3.7 mV from its source at the sampling instant at ss_cold, against
   2.9 mV before, and every wrong code at ss_hot and ss_cold comes with the pin 1.7 to 2.7 mV from its
   source (F6). The shared node
   cut the dependence of tap 16 on VFB to +/-1.4 mV (jump probe copy), but the replica's switch charge
   no longer returned to the tap and lifted the taps by 3 to 5 mV, so nearly every code read one too
   high; behind 3 kohm and 12.8 pF it gave 22 wrong codes. Removing the bend therefore needs the
   bottom plates' charge from a node other than the tap: a driver at 0.8 V that stays within about
   3 mV under the 0.8 uA that follows VFB (below about 4 kohm), within 5 mV of the middle tap, with
   dummies on the replica's bottom plate and a stability row. That is the next step on the function
   rows.

Thresholds 2 mV low at ff_cold, from the release of the top-plate reset
   The threshold bench reads, without mismatch and with a steady VFB 2.5 mV inside a pair of taps, the
   error that the two comparators either side of VFB share, against their tap nodes. On the first drawn
   comparator it read -0.71, -0.60 and -0.48 mV at taps 1, 16 and 31 at tt, and -2.20, -2.05 and -1.96 mV
   at ff_cold (signoff sim threshold, schematic, 2026-12-26). Taking out the reset pfets left -0.13 mV at
   tt and -0.39 mV at ff_cold (a diagnosis), so the pfet's channel charge sets the error. It splits
   differently on the two top plates because, while P1E falls, the signal plate's bottom node is the VFB
   pin, which all 31 plates kick together, while the replica's was held on its 0.26 pF tap through a
   1.6 kohm gate. Attempts, each judged on the threshold bench (e and the tap error at tap 16, mV):

   .. list-table::
      :header-rows: 1
      :widths: 52 24 24

      * - variant
        - tt
        - ff_cold
      * - no top-plate dummies
        - -0.58 / 1.35
        - -1.86 / 1.54
      * - replica P1 gate W = 0.42 um, L = 0.5 um (weak, so BR keeps its own parasitic during the edge)
        - +0.46 / 0.02
        - +0.25 / 0.53
      * - the replica gate's nfet at L = 0.3 um and pfet at L = 0.4 um
        - +0.30 / 0.75
        - -0.16 / 1.57
      * - the replica gate's nfet at L = 0.4 um and pfet at L = 0.5 um
        - +0.40 / 0.33
        - +0.09 / 0.98
      * - the weak gate and 0.42 um reset pfets with equal dummies (e of 0.11 to 0.31 mV at every
          corner, but the memory row read 3.80 mV at ss_cold)
        - 0.11 to 0.31
        - 0.11 to 0.31
      * - the same with half-size dummies on BS
        - +0.57 to +0.64
        - not run
      * - the weak gate, 0.42 um reset pfets and a reset boost pair on the EQ pulse (kept)
        - +0.21 / 0.49
        - +0.12 / 0.33

   The minimum-width reset pfet alone took too long to clear a 155 mV step at ss_cold, where the nfet of
   the reset gate is off at VCMI, so a boost pair (W = 0.84 um) driven by the EQ pulse and a local
   inverter helps it for the first nanosecond of P1E, and no new port was needed. With it the threshold
   row reads 0.03 to 0.44 mV at the 12 points, the memory row 0.23, 0.28, 0.25 and 0.76 mV at tt, ss_hot,
   ff_cold and ss_cold (0.27, 0.48, 0.22 and 0.86 before), preamp_gain 4.61 to 5.88 and tau_r 50.8 to
   71.8 ps (signoff sim at four corners, schematic, 2026-12-26). The replica gate reads 11 to 15 kohm at
   tt and 21 to 70 kohm at ss_cold on the switch bench, and settles BR to the tap within P1. The offset
   bench's mean at tt moved from -0.03 to +0.84 mV and its sigma from 1.48 to 1.39 mV, so mean plus
   3 sigma went from 4.47 to 5.0 mV (30 samples). That bench drives a single comparator's VFB through
   1 kohm without the shared pin, so its mean now measures the bench as much as the array. The tap error
   is not met: 0.24 to 1.29 mV, worst at tap 31 at ss_hot, where the ladder's end already read 0.97 mV
   before, a static error of the ladder that the comparator cannot remove.

A return from VFB at 0 V read one code low, at tt
   With the boost held, the convert deck's return from 0 V to the code 0 centre reads -1 at tt (signoff
   sim convert, schematic, 2026-12-27). The tap probe with comparators 15 and 16 saved (scratch deck at
   tt, schematic) shows why. During the 0 V sample each signal top plate rises to about VCMI + 0.8 V in
   P2, and the next P1E brings the 31 of them back to VCMI, which pulls the VFB pin through the closed
   input switches down to 0.44 V. The pin recovers through its 1 kohm source with a time constant of
   about 3 ns, and while it moves it drags each signal top plate through its reset switch. At VCMI that
   switch is the minimum-width pfet alone, about 28 kohm as read from the drag and the pin's slope,
   because the nfet's source sits near 1.07 V. The preamplifier therefore sees 60 mV falling to 8 mV
   over the first 9 ns of the 14 ns of P1E. Its output is still 54 mV from its rest when P1E falls, the
   offset storage keeps that, and the output goes on settling in P2 by about 35 mV, some 7.6 mV at the
   input through the preamplifier's gain of 4.6. Comparator 16, with +3.9 mV on its plates against its
   tap, then decides high. The replica's bottom plate stays on its tap, so nothing on that side cancels
   the drag. The charge is 31 CS times the rise, so a rise across the whole window brings a fifth of it.

   Two changes aimed at it were tried and not kept. Reset pfets three times wider (W = 1.26 um, equal
   dummies) left comparator 16 wrong on the probe and left taps 15 and 16 4.0 mV high at the end of a
   rest at the top of the window, against 2.5 mV. The longer equalizer pulse (its four delay devices at L = 4 um), which holds the outputs
   together and the top plates on their boost pair for longer, read the return right and every code at
   tt, and took the memory row to 0.005, 0.19, 0.85 and 0.010 mV at tt, ss_hot, ss_cold and ff_cold
   (signoff sim memory, schematic, 2026-12-27), but the convert deck read 21 wrong codes at ss_hot and 15
   at ss_cold against 10 and 6 without it (signoff sim convert, schematic, 2026-12-27), as it did on the
   earlier design (below, a longer equalizer pulse for the lag at the slow corners). Left to try are a
   stronger reset for the first part of P1E from a pulse of its own, which frees the preamplifier's
   outputs well before P1E falls, and the precharge of the signal bottom plate (design review, H7), which
   takes the return's charge off the pin.

The threshold bench read taps that were still moving
   Tap 16 at ff_cold still moved 40 to 60 uV a cycle at 140 ns after the operating point. The bench reads
   the three cycles after 170 ns. Its node names are built in the control block with ``{$low}``, because
   ``$low.inp`` is read as one variable name.

Corner crossings
   make crossings runs each block's shortest bench at three crossings outside CI: ff at 85 C and
   1.62 V (ff_hot_low), ff at -40 C and 1.98 V with res and cap high (ff_cold_rc_high), and ss at 85 C
   and 1.62 V with res and cap low (ss_hot_rc_low). The results (schematic, 2026-12-25):

   .. list-table::
      :header-rows: 1
      :widths: 18 27 27 28

      * - bench
        - ff_hot_low
        - ff_cold_rc_high
        - ss_hot_rc_low
      * - ladder, tap 1, 16, 31 error
        - +0.13, +0.14, +0.14 mV
        - -0.36, -0.02, +0.33 mV
        - +1.10, +0.34, -0.42 mV
      * - phases, LAT to P2 end, P2 end to P1E, P1 end to P2
        - 2.97, 2.94, 1.48 ns
        - 1.63, 1.71, 0.81 ns
        - 3.77, 3.76, 1.78 ns
      * - startup, t_start
        - met
        - met
        - 283 ns, the slowest of the three (the fastest 189 ns)
      * - regen, tau_r
        - 60.2 ps
        - 69.3 ps
        - 72.3 ps
      * - comparator_op, gain
        - 6.63
        - 6.50
        - 6.03
      * - memory
        - 0.25 mV
        - 1.23 mV
        - 0.06 mV
      * - switch at 0.88 V
        - 2.16 kohm
        - 0.46 kohm
        - 5.63 kohm

   The phase order holds, and tau_r and the gain are met at every crossing. Two figures miss. The
   memory row reads 1.23 mV at ff_cold_rc_high, where the VFB source resistor and the sampling
   capacitors are at their high ends, so VFB recovers slowest. It belongs with the open memory row of
   the slow corners. Tap 1 of the ladder reads 1.10 mV at ss_hot_rc_low, above the 0.5 mV line of the
   static tap error, and its cause is not traced yet. Both are listed here and stay open with the memory
   and function rows.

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

The offset and regen benches measured before the bias had settled
   The offset staircase started at 110 ns and the regen strobes at 100 ns, while the bias takes up to
   317 ns to start at ss_hot (startup bench). Both benches now measure from 470 ns.

A wired schematic netlisted its nets as net1, net2
   xschem 3.4.7 ignores the lab attribute of a wire when it names a net, so the wired comparator first
   netlisted its internal nodes under generated names. Each internal net of the wired schematic now
   carries one lab_wire label. xschem prints its netlist warnings only into a log given with -l.

The tap probes started with the clock generator disabled
   After a small bias change at ss_hot, the operating point found the clock enable latch cleared and
   P1E low, and the first P1E pulled VCML down by 0.3 V and VCMI by 0.1 V. The probe fixture now sets
   the enable latch as the awake include does.

The offset and regen benches waited 470 ns for a bias that had already started
   In the offset bench the bias starts at its operating point: VBN at 10 ns was within 0.004 mV of
   its value at 2 us at all four corners, and VCMI settled within 0.5 mV by 190 ns at ss_hot (scratch
   copies of the CI offset deck with VBN, VCMI and VCML saved). The regen bench now starts at 270 ns,
   and the offset bench at 150 ns, where VCMI is within about 0.6 mV of its final value at ss_hot and
   moves both inputs alike. The offset bench reads VBN at 10 ns and at 140 ns and gives no figure if it
   moved by more than 2 mV, so a sample whose bias is still starting fails instead of reading an
   offset. tau_r reads as before, 52.3 to 74.7 ps (signoff sim regen at four corners, schematic,
   2026-12-25).

CI took 54 minutes against 45
   The clean-clone .ci/run of 2026-12-25 took 3256 s on 8 cores. signoff starts the runs in the order
   of the rows, so the 120 offset samples ran first and took about 11 minutes of all 8 cores, the
   ff_cold convert and ripple decks (35 and 39 CPU minutes) started after them, and the two power-up
   decks (18 CPU minutes each) started last and ended the run. Four changes cut the work.

   - The decks that start awake hold their state for the operating point with a 1 S source on each
     state node that lets go 1 ps later, in place of .ic. Held by .ic, the operating point of the
     convert deck at ff_cold took 318 s of gmin stepping, about 0.19 s for each of 1668 iterations.
     Held this way it took 31 s for the same iterations, and every node voltage agreed within 8 pV
     (scratch copies of the CI deck run for 2 ns). The whole convert deck at ff_cold then took 1573 s
     against 2121 s in CI (signoff sim convert --corner ff_cold, schematic, 2026-12-25, with other runs
     sharing the machine). The operating point at ff_cold still needs gmin stepping with or without
     held nodes, and neither a larger itl1, source stepping, a shunt to ground, a larger gmin nor the
     sparse solver avoided it.
   - The offset bench searches in two passes: 3 mV steps over +/-15 mV, then 0.75 mV steps across
     9 mV around the first estimate, and a third pass of 0.75 mV steps over the whole range if the
     second misses the flip. A sample at tt took 27 s against 41 s. The figures moved, because the
     comparator's memory makes its threshold depend on the inputs before it: mean plus 3 sigma
     4.40 mV at tt (3.91 before), 7.08 mV at ss_hot (6.70), 5.34 mV at ff_cold (5.69) and 4.66 mV at
     ss_cold (4.54), every sample read in the second pass (signoff sim offset at four corners,
     schematic, 2026-12-25, the comparator with 2 um input switches and the 4 um pair, staircase from
     270 ns). Of the 30 samples at each corner, 20 (tt), 23 (ss_hot), 22 (ff_cold)
     and 26 (ss_cold) read the same as before, and the others moved by one step of 0.75 mV, or two
     at one sample each at tt and ff_cold.
   - The regen bench strobes from 320 ns (above).
   - The power-up decks step to 1.48 V instead of 1.45 V before the slow part of the ramp and stop at
     2.0 us instead of 2.4 us, which keeps the slope, VALID at 1.564 V (1.562 V before) and 25 judged
     codes after VALID.

   With these changes the clean-clone .ci/run at 787369a took 2765 s (2026-12-25). The offset samples
   ended at 470 s against 691 s, the ff_cold convert and ripple decks took 1818 s and 1909 s of
   analysis, and the power-up decks, which start last, ended the run at 2751 s. A trial that stepped
   the power-up ramp to 1.51 V and stopped at 1.72 us would have saved about 4 minutes, but VALID then
   rose at 1.577 V and the codes judged between 1.564 and 1.577 V, the hardest ones, were lost, so it
   was not kept (signoff sim powerup_zero and powerup_full, 2026-12-26). The offset bench was then
   started at 150 ns, which saves about a fifth of each sample, and the clean-clone .ci/run at ba363eb
   took 2953 s (2026-12-26). Its offset samples ended at 396 s, but every deck took about 12 % longer
   than in the run before (15580 s of analysis against 13864 s for the same decks), and the power-up
   decks started at 1981 s and ended the run at 2939 s. CI is therefore still over its 45 minutes.
   What remains is the order: the power-up rows are the project's own and run after the
   specification's rows, so their 15 CPU minutes each always come last.

The decomposition probe
   ``make decompose`` runs the analog blocks without the logic for 0.7 us under the 100 mV supply square
   wave, with VFB at 0.8025 V between taps 16 and 17, at every corner, and prints at each sampling instant
   the pin, VCMI, both taps and the shared error of comparators 16 and 17 (benches/decompose_post.py).
   With d_j the top-plate differential of comparator j just before LAT rises, d_j = k (T_j - VFB + e), so
   the shared error is e = (d16 + d17) / (d17 - d16) times half the tap spacing, and the ``own`` column is
   e less the taps' mean error and the pin's error. k reads 0.867 at tt, the same as the 2.17 mV half
   difference of the review. ``make decompose-sweep`` moves the supply edge across the clock period at tt.
   A run takes 126 s of analysis at tt and 353 s at ff_cold. Four faults were met while it was built.

   - Three clean periods before the first edge left the quiet cycles still settling (shared error -0.44,
     -0.70 and -0.75 mV in turn at tt). The probe now has five, and the first 80 ns are printed but not
     classed.
   - An edge was first classed by the decision it preceded, so an edge in P2 counted against a cycle it
     could not touch. A cycle now belongs to the last edge whose middle comes before its sampling instant
     plus 2 ns, so an edge that crosses the release counts in that cycle.
   - signoff names the run folders of ``--at`` by the parsed number (``0.0``, ``4e-09``), so the sweep
     target lists the folders, sorts them by value and checks that all ten are there.
   - The pin starts to move up to 0.3 ns before P1EB passes 10 % of the supply (-0.24 mV at tt, -0.1 to
     -0.35 mV at the ss corners). The probe and the threshold bench read it 0.6 ns ahead of that point.
     The code judge of the whole-circuit decks still reads it 0.1 ns ahead, so its reference can carry
     up to 0.35 mV of the kick. That is listed here and was not changed in this round.

   The baseline, before the bias and comparator changes of this round (make decompose, schematic,
   2026-12-26), and with the new VCMI follower (the same target on the merged design, 2026-12-26):

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 15 15

      * - figure, mV
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - shared error in quiet cycles, baseline
        - -0.71 to -0.75
        - -0.16 to -0.36
        - -0.16 to -0.20
        - -2.39 to -2.52
      * - the comparators' own part of it, baseline
        - -0.53 to -0.55
        - -0.26 to -0.29
        - -0.10
        - -1.79 to -1.80
      * - worst shared error after a falling edge, baseline
        - -2.81
        - -2.62
        - -2.60
        - -4.60
      * - the same with the new VCMI follower
        - -1.42
        - +1.29
        - +1.01
        - -3.56
      * - worst shared error after a rising edge that crosses the release, baseline
        - -3.10
        - -3.04
        - -2.79
        - -4.81
      * - the same with the new VCMI follower
        - -2.57
        - -1.62
        - -1.51
        - -5.07
      * - VCMI excursion under the square wave, baseline
        - 17.5
        - 25.9
        - 22.6
        - 14.4
      * - the same with the new VCMI follower
        - 2.2
        - 2.2
        - 2.1
        - 2.4

   With VCMI nearly still, the taps still move. Swept across the period at tt with the new follower, a
   falling edge 4 to 36 ns before the sampling instant leaves the shared error at -1.6 to -2.7 mV
   against -0.70 mV in quiet cycles, with tap 16 moved by 1.4 to 2.0 mV and the pin back within 0.2 mV,
   and a rising edge that crosses the release moves the pin by 2.5 mV (make decompose-sweep, schematic,
   2026-12-26). What is left is the supply edge reaching the taps through the tap-side switches' wells and
   phases (review J2), which the filtered well and phase node of the plan addresses. It is not built yet.

Charge that a tap gives its comparator each cycle
   A scratch copy of the decomposition fixture with a zero-volt meter between tap 16 and comparator 16,
   integrated between P1E falls over 19 cycles at tt with a constant supply, read (positive: from the
   tap into the comparator):

   .. list-table::
      :header-rows: 1
      :widths: 15 15 25 25

      * - VDD
        - VFB
        - net charge per cycle
        - tap 16 less its ideal value
      * - 1.7 V
        - 0.8025 V
        - +0.028 fC
        - -0.50 mV
      * - 1.9 V
        - 0.8025 V
        - +0.096 fC
        - -1.09 mV
      * - 1.7 V
        - 0.7225 V
        - +0.825 fC
        - -3.45 mV
      * - 1.9 V
        - 0.7225 V
        - +0.870 fC
        - -3.97 mV

   Fitted as Q = Q_switch + C (Vtap - VFB), C is 10.0 to 10.4 fF and the switch part +0.059 fC at 1.7 V
   and +0.133 fC at 1.9 V, so the bottom-plate switches hand the tap a charge that grows by about 0.37 fC
   per volt of supply (review H4), and tap 16 moves -0.59 mV for +0.2 V. The meter's current rang from
   point to point under trapezoidal integration and left 0.3 fC steps at breakpoints, so the scratch deck
   used gear integration, which left 0.03 fC of noise per cycle.

The supply edge reached the pin and the taps through the switches' wells
   With VCMI nearly still, the decomposition probe swept across the clock period at tt still moved the
   shared error with every supply edge: from +0.82 to +0.84 mV in quiet cycles to +1.71 to +2.92 mV after
   a rising edge and -1.07 to +1.51 mV after a falling one (make decompose-sweep on the landed design,
   schematic, 2026-12-26). A diagnosis with the n-wells of the four input and tap switches (MPS1, MPS2,
   MPR1, MPR2) on an ideal source at the middle of the square wave read +1.24 to +2.17 mV and -0.56 to
   +1.26 mV, with the jump of tap 16 after a rising edge cut from +1.23 to +0.63 mV (scratch copy of the
   same sweep). The wells of these switches draw only junction leakage, so a low-pass of the array's
   supply can hold them: VWELL, a new port of the comparator inside the macro, fed from VDD through about
   400 kohm of res_high_po (eight 50 um segments at W = 0.35 um) with a 22 um x 22 um MIM (0.98 pF at tt),
   a time constant near 0.4 us, ten clock periods, so that a 100 mV step moves the wells by about 10 mV in
   the first period. Its results, schematic, 2026-12-26:

   .. list-table::
      :header-rows: 1
      :widths: 44 14 14 14 14

      * - figure, mV (make decompose: landed design / filtered wells)
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - worst shared error after a rising edge
        - +1.77 / +1.30
        - +1.82 / +1.45
        - -1.09 / -0.73
        - -1.45 / +0.97
      * - worst shared error after a falling edge
        - +1.51 / +0.95
        - +1.72 / +1.36
        - -0.89 / -0.73
        - +1.84 / +1.28
      * - shared error in quiet cycles
        - +0.82 / +0.80
        - +0.98 / +0.88
        - -0.30 / -0.38
        - +0.37 / +0.39
      * - worst pin error
        - 3.01 / 1.91
        - 3.98 / 2.42
        - 3.81 / 2.44
        - 1.73 / -1.04

   Swept across the period at tt, the filtered wells read +1.30 to +2.20 mV after a rising edge and -0.38
   to +0.95 mV after a falling one, against +0.80 mV quiet (make decompose-sweep, schematic, 2026-12-26),
   as close to the ideal source as the sweep resolves. The 31 MPS1 junctions sit on the light VFB pin, so
   the filtered wells also cut the pin's kick when an edge crosses the release, from 3.0 to 1.9 mV at tt.
   The shared error still moves by up to 1.4 mV with the edge, more than the 0.5 mV of the plan, and the
   rest has three parts that the probe shows: VCMI still moves 2.2 mV at tt and 5.9 mV at ff_cold under
   the square wave, and each P1E rise hands that change to the replica's tap; the phases' high level is
   VDD, so the 31 off switches' overlap and the P1EB and P1B edges still carry the step onto the pin and
   the plates at the release; and the ladder recovers through its slowest mode. The whole-circuit decks
   confirm it: the ripple deck reads 0 wrong codes at tt, 7 at ss_hot, 6 at ss_cold and 2 at ff_cold,
   against 13 at tt on the landed design (signoff sim ripple, schematic, 2026-12-26). All but one of the
   wrong codes at the ss corners come with the VFB pin 2.6 to 3.1 mV from its source at the sampling
   instant, the lag that the function row shows there (the other, at ss_hot, with 0.45 mV), and the two at
   ff_cold with 2.0 and 2.8 mV. The convert deck, whose supply is steady, reads 3 wrong codes at ff_cold
   on both designs and 2 at ss_cold with the filtered wells, and the power-up deck from zero 6 at ss_cold on both (signoff sim
   convert and powerup_zero, schematic, 2026-12-26), so the wells' slower rise during the supply ramp
   costs nothing there.

   The phase drivers were not put on the filtered node. The P1B and P2B lines carry about 0.25 pF each (31
   switch gates and the wire estimate), so their drivers draw about 0.9 pC a cycle, some 20 uA at 25 MS/s
   (an estimate from the gate areas, not a run). A low-pass that holds its node within 5 mV under that
   current needs at most about 250 ohm, and 0.4 us then needs some 1.6 nF, about 0.8 mm2 of MIM. A
   regulator for the phase drivers is a block of its own, and is not built.

A longer equalizer pulse for the lag at the slow corners
   The wrong codes of the convert and ripple decks at ss_hot and ss_cold come after steps of 10 mV or
   more, with the VFB pin 2 to 4 mV from its source at the sampling instant: the 31 bottom plates take 31
   CS times the step through the input switches and the top-plate reset, and at ss_cold the reset's boost
   pair helps only while the EQ pulse is high, 2 to 5 ns of the 16 ns of P1E. The pulse was made longer by
   drawing its four delay devices at L = 4 um instead of 3 um. The memory row then read 0.854 mV at
   ss_cold and 0.010 mV at ff_cold (signoff sim memory), against 0.908 and 0.244 mV on the same design
   without the change (signoff run at 0fdc086), but the convert deck read 13 wrong codes at ss_cold
   against 2, and the ripple deck 6 at ss_hot against 7 (signoff sim convert and ripple, schematic,
   2026-12-26, both with the filtered wells). The same pulse holds the preamplifier's outputs together
   through ME1, so a longer pulse leaves the preamplifier and its offset storage less of P1E; why the
   convert deck lost codes was not traced. The change was not kept. A separate, longer boost pulse for the
   top plates alone, or faster input switches, which load the taps more (taps bent by the charge that the
   comparators draw, above), are what is left for this lag.

The offset search read its estimate one decision late
   The first form of the one-run offset search held each decision 1 ns before applying the next level
   in P2, 40 ns after the level before it. But the comparator samples at the CLK fall and decides at
   the next CLK rise, about 53 ns after a level applied in P2, so each step followed the decision on
   the level before the last, and two tt samples whose thresholds were near -1 and +2 mV left
   estimates of -9 and +9 mV. The search's levels are now applied in P1, 8 ns before their sampling
   instant, so each decision is in D before the next level; the control code takes the staircase's
   start from the level the deck applied at 310 ns, which gave the same figure at all 120 samples as
   the arithmetic it replaced (signoff sim offset at four corners, schematic, 2026-12-26).

The regen bench lost its last strobe at ss_cold
   With the time step relaxed to 50 ps, the regen bench counted one LAT rise more before 320 ns at
   ss_cold, so "rise=11" fell past the end of the run and the row gave no figure. Each strobe is now
   found as the first LAT rise from 10 ns before its expected time (signoff sim regen, schematic,
   2026-12-26).

CI over 45 minutes by its CPU time alone
   A full ``signoff run signoff/hemwin.toml -j 8`` on the design with the filtered wells (schematic, at
   0fdc086, 2026-12-26) spent 19578 s of ngspice analysis before the two power-up decks, which take about
   1100 s each at ss_cold: about 21800 s in all, 2725 s on eight cores however the runs are packed, over
   the 2700 s of CI's 45 minutes before the build and the tests. By deck: ripple 5132 s, convert
   4775 s, wakeup 2710 s, threshold 2218 s (12 runs), offset 1869 s (120 samples), vcmi_step 1161 s,
   pd 1146 s (8 runs), the rest under 300 s. The ff_cold decks still take about twice the tt ones
   (ripple 1801 s against 830 s, wakeup 1079 s against 502 s). signoff starts the runs in the order of
   the rows, and the power-up rows came after the threshold rows, so the two power-up decks started at
   2385 s, alone on the machine for their last 1100 s. They now come first among the project's rows:
   in the clean-clone .ci/run at 19b80ed they started at about 1850 s, and the run took 3369 s with
   23527 s of analysis (schematic, 2026-12-26), still over 45 minutes. The convert stimulus with the
   fall-then-rise sequences and the return from 0 V is 2.32 us long instead of 1.92 us, and the
   clean-clone .ci/run at 2e33fc7 spent 5868 s on the four convert decks against 4946 s, 23034 s in all,
   and took 3239 s (schematic, 2026-12-27).
   Cutting the CPU time itself is open: the clock generator's nfets at L = 0.18 um cut about a fifth of
   the ff_cold decks' time (CI still over 45 minutes at b9bb4ef, below) but moved the ff_cold
   thresholds when they sat half an LSB off, which the threshold row now holds within 0.5 mV, so that
   change can be tried again; the threshold and vcmi_step benches hold their time steps to 0.1 ns and
   50 ps.
   On a host about half as fast, the clean-clone .ci/run at 8dd4801 (documents only on top of 0451fae,
   2026-12-27) spent 37389 s of analysis on the decks that finished, against 19457 s for every deck at
   0451fae; the convert decks at tt, ss_hot and ss_cold took 5387 s, the one at ff_cold ran past its
   60-minute time-out, so the function rows gave no value and the run ended in SIGNOFF FAIL after
   5658 s, and ripple at ff_cold finished in 3540 s. The ff_cold decks are slow in Newton's method, not in
   time steps: the first 200 ns of the convert deck took 9179 transient iterations on 1116 time points
   at ff_cold, 4233 on 879 at tt and 4960 on 1001 at ss_cold (signoff sim, schematic, a scratch copy of
   the deck with rusage all). The convert and ripple benches now have 90 minutes; a CI run on such a
   host would take about 95 minutes, under the 120 minutes at which a submission does not land, and still
   over 45.

The ripple phase sweep judged a converter that was still waking
   The sweep deck started from the operating point with PD low but without the awake state that the
   ripple deck sets, so VALID rose only at about 300 ns of its 700 ns and the codes before it read zero,
   and the middle tap against VFB carried the start-up of the bias: 5.6 to 8.1 mV and 2 wrong codes at
   every phase (make ripple-sweep, schematic, tt, 2026-12-26, with the filtered wells; 16 of the 20
   phases run before it was stopped). The figures recorded from it before (supply ripple phase sweep,
   above: 10.2 to 14.0 mV and 3 to 7 wrong codes at every phase) measured the same start-up, so the
   ripple deck's edges at 20 ns rested on it. The sweep deck now starts awake as the ripple deck does,
   with the same clock and the held decisions and logic state. Rerun on
   the design with the filtered wells, it reads 0 wrong codes of 13 at each of the 20 phases, and the middle
   tap against VFB 1.5 to 2.3 mV from its ideal, worst at 3.1 mV with the edges at 20 ns, so the ripple
   deck keeps its edges there (make ripple-sweep, schematic, tt, 2026-12-26).

CI still over 45 minutes at b9bb4ef
   The clean-clone .ci/run at b9bb4ef took 2998 s (2026-12-26). Read from its run folders, the 120
   offset samples ended at 440 s, the ff_cold ripple deck then took 2242 s of analysis on one core, and
   the two power-up decks, queued last, started at about 2080 s and ended the run at 2984 s. Every
   whole-circuit deck at ff_cold takes about twice the analysis time of the same deck at tt (2052 s
   against 936 s for convert), and the offset samples take 48 s at ff_cold against 22 s at the others.

   - Why ff_cold is slow. A 300 ns cut of the CI convert deck took 9.3 Newton iterations for each time
     point at ff_cold against 5.0 at tt, and 1843 points against 1334; 100 ns cuts took 4.9 at ff and
     27 C and 5.7 at tt and -40 C. With the logic, the array, the bias and the ladder taken out in turn, the clock
     generator alone still took 7.8 iterations a point at ff_cold against 4.1 at ff and 27 C (scratch
     decks, 100 ns). Chains of four inverters (scratch decks at ff and 1.98 V, 200 ns) showed the cause: at ff and -40 C an nfet at L = 0.15 um
     takes two to five times the iterations once it is 0.74 um wide or wider (0.65 um: 1168 iterations,
     1 um: 2774, 3 um: 5376), and at L = 0.18 um the penalty is gone (2 um: 1308 against 3918 at
     L = 0.15 um). No pfet width and no ngspice option tried (gmin, rshunt, cshunt, trtol, reltol,
     chgtol, itl4, gear, bypass, newtrunc, a larger largest step) changed it. Drawing every nfet of the
     clock generator at L = 0.18 um cut the transient iterations of a 300 ns ff_cold cut of the convert
     deck by 23 % and its analysis time by 21 % (258 s against 328 s, the two decks run side by side);
     the same change in the generator's input logic alone did nothing, so it is the phase drivers that
     count. But the convert bench with the 32 code centres then read 32 wrong codes of 33 at ff_cold
     against 21 (signoff sim convert at four corners, schematic, 2026-12-26; ss_hot 8 against 6,
     ss_cold 4 against 5, tt 0), because the ff_cold thresholds already sit about half an LSB high and
     slower phase edges moved them further. Adding the comparator's strobe, its enable and the SR
     latch at L = 0.18 um gave 40 wrong codes of 47 there. Neither change was kept: the ff_cold shift
     is the function row's open work, and the generator's edges are one of its levers.
   - The offset bench now finds the threshold in one run: four steps of a binary search (8, 4, 2 and
     1 mV), each set by the decision before it through an ideal sample-and-hold on D, then a staircase of
     nine 0.75 mV steps from 3 mV below the estimate. If that staircase misses the flip, the two passes
     of before follow in the same run; that happened in 1 of 120 samples, and the fall-back read it. A sample takes 17 s at tt,
     14 s at ss_hot, 33 s at ff_cold and 16 s at ss_cold (signoff sim offset at four corners, 8 at a
     time, 2026-12-26). The comparator decides at the CLK rise after the sampling instant, so a level
     applied in P2 is decided about 53 ns later; the search's steps are therefore applied in P1, 8 ns
     before their sampling instant. The figures moved within the bench's own noise: mean plus 3 sigma
     4.47 mV at tt (4.16 before), 9.72 mV at ss_hot (9.51), 5.30 mV at ff_cold (5.89) and 5.51 mV at
     ss_cold (5.56). Single samples moved by up to 2 mV, and the same sample read 0.375 mV, -0.375 mV
     or -1.125 mV with only the largest time step (0.5 or 1 ns) or the form of the staircase source
     changed (scratch copies of one ff_cold sample with the two-pass bench). The solver's convergence
     test allows about 0.8 mV on a node near 0.8 V at the default reltol of 1e-3, the same order; a
     tighter reltol was not tried on this bench.
   - The regen bench holds its time step to 50 ps instead of 10 ps and reads the 50 mV and 400 mV
     crossings on the logarithm of the latch difference, which a growing exponential makes straight
     between points, and finds each strobe in a window from 10 ns before it instead of counting LAT
     rises. A run takes about 28 s against 87 s, and tau_r reads 50.5, 70.8, 52.1 and 71.5 ps at tt,
     ss_hot, ff_cold and ss_cold against 52.2, 71.8, 54.4 and 73.5 ps (signoff sim regen, schematic,
     2026-12-26).
   - Stopping the convert stimulus after the 32 code centres, without the six-period rests at either
     window end, would cut the convert decks by 29 % (1.36 us instead of 1.92 us; 653 s of analysis at
     tt, signoff sim convert at four corners, 2026-12-26). The rests are the test of review finding R2,
     a step to the middle after a long stay at a window end, so they stay.
   - The project's comparator rows come after the power-up rows, so the power-up decks are queued
     before the memory and operating-point runs.
   - Shorter power-down windows (four clock periods instead of eight) were tried and not kept: the
     current then still decays, and the figure read 1.007 uA against 0.7145 uA at ss_hot, 1.62 V
     (signoff sim pd, schematic, 2026-12-26).
   - The ripple stimulus is the awake code and then the five middle codes in turn, 50 conversions,
     the row's minimum, and the deck is 2.04 us long instead of 2.08 us. The code dropped was the
     last, which every corner read right in the CI run at b9bb4ef.
   - The power-up decks stop at 1.8 us instead of 2.0 us. The supply ramp ends at 1.8 V at 1717 ns,
     so what is cut is codes at full supply after the ramp. VALID still rises at 1.564 V, and the rows
     read 7 and 8 wrong codes as before, now of 20 judged codes instead of 25, all of them before
     1742 ns (signoff sim powerup_zero and powerup_full at ss_cold, schematic, 2026-12-26). A ramp
     that steps to 1.49 V instead of 1.48 V, with the same slope, moved VALID to 1.568 V and was not
     kept.

   With these changes the clean-clone .ci/run at d1dc643 took 3253 s (2026-12-26), against 2998 s at
   b9bb4ef. Its offset samples ended at 340 s against 440 s and read the figures above, and tau_r read
   as above. But every whole-circuit deck took 14 to 19 % longer than at b9bb4ef for the same
   stimulus (convert 1069 s against 936 s at tt and 2438 s against 2052 s at ff_cold, the CI logs'
   analysis times), so the ff_cold ripple deck ran until about 3020 s, and the power-up decks, started
   at 2092 s, ended the run. Each whole-circuit run holds 2.1 GB (a 1 ns cut of the power-up deck
   reached the same), and eight of them share the machine's memory, which is one likely reason why
   their speed moves from run to run; that was not measured. CI is still over its 45 minutes. What
   would still cut it lies in the circuit: the ff_cold decks about a fifth shorter with the clock
   generator's nfets at L = 0.18 um once that no longer moves the ff_cold thresholds, and less work
   ahead of the power-up decks, which start after every other deck and set the run's end.
