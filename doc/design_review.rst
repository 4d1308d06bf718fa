Design review
=============

The plan's design review lists the cases O1 to O5, L1 to L5 and B1 to B4, and a second reading of the plan
added the cases R1 to R5. The review of the first circuit found F1 to F10, and a second reading of their
fixes G1 to G11. The review of the second landing found H1 to H7, and a reading of its fixes J1 to J5.
Whole-circuit runs with other input sequences found K1 and K2. This table keeps each case as it holds for
hemwin, its severity, the fix taken into the design, and the test or run that covers it with where it
stands. Figures name their run and come from schematic simulations. A case that is still open is also
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - O1
     - In P1 every tap carries its replica capacitor, so the taps recover through the ladder in 15 to
       30 ns while VFB recovers through 1 kohm in 3 ns. A supply edge 4 to 16 ns before sampling, or the
       phase-edge charge at the start of P1, leaves the middle taps 1 to 6 mV off VFB, against 2.5 mV of
       room at a code centre.
     - serious
     - MIM on every tap, sized against the ladder's wake-up settling; VCMI referred to VSS; a code-centre
       budget of 0.1 LSB each for static, settling, systematic, ripple and memory errors.
     - Taps carry 0.25 pF MIM each and VCMI and VCML are referred to VSS. The ripple row runs in CI at every corner and is open: 18 wrong codes at tt, 15 to 34 over the corners (clean-clone CI run at 787369a, 2026-12-25). The ripple phase sweep (make ripple-sweep, tt) put the ripple deck's edges at the worst phase, 20 ns. make thresholds (tt, no mismatch, 2026-12-25) read -1.10 mV at tap 1, -1.77 mV at tap 8 and -0.18 mV at tap 24, and the decisions at taps 16 and 31 toggle, so no threshold is read there (design notes).
   * - O2
     - Standard-threshold diode loads at ss_hot and ss_cold with VCMI at 0.95 V leave the input pair with
       no VDS, so its gain collapses and the latch offset is not divided.
     - serious
     - Diode loads in pfet_01v8_lvt; VCMI from a replica of the preamplifier.
     - Met. signoff sim comparator_op (schematic, 2026-12-25): input pair VDS - VDSAT 0.31 V at ss_hot and ss_cold, tail 0.17 V and 0.16 V, preamplifier gain 5.81 and 5.47, and the project row preamp_gain runs in CI (F1).
   * - O3
     - COS was released 1.5 ns after P1E while the preamplifier still answered the P1E charge, which bows
       the thresholds by up to 5 mV.
     - serious
     - COS is released by P1E itself; balanced P1E switches with dummies, whose unstored mismatch has
       its own budget line.
     - COS is released by P1E itself, with half-width dummies. The function rows run at every corner and are open: 2 wrong codes at tt, 4 at ss_hot, 2 at ss_cold and 28 at ff_cold (CI signoff run of 2026-12-25, the drawn comparator).
   * - O4
     - With standard devices at ss_cold and 1.62 V the latch inverters never both conduct, so tau_r is
       0.2 to 0.5 ns.
     - serious
     - Cross-coupled pair in nfet_01v8_lvt and pfet_01v8_lvt.
     - Met. The regen bench runs at every corner from 270 ns: tau_r 52.2 to 73.5 ps, worst at ss_cold (clean-clone CI run at 787369a, 2026-12-25).
   * - O5
     - A standard nfet PD switch at the VRN end is at threshold at ss_cold and adds several kohm that the
       end segment cannot absorb.
     - moderate
     - nfet_01v8_lvt switch under 0.2 kohm at ss_cold.
     - Met for the switch. make ladder-corners (schematic, 2026-12-25): taps 1, 16 and 31 within +0.12, +0.21 and +0.30 mV at ss_cold and +0.62, +0.01 and -0.60 mV at ff_cold.
   * - L1
     - The supply edge couples 2 to 12 fF per tap through well junctions and gates that are on, which is
       not common mode at the taps.
     - serious
     - As O1.
     - As O1.
   * - L2
     - With PD as the only reset, a slow supply ramp with PD low can start the sequencer at its terminal
       count and raise VALID over codes from an unbiased array.
     - serious
     - BIASOK joins PD in the logic's asynchronous reset, and stays low until the supply can convert.
     - BIASOK joins PD in the logic's reset. The powerup_zero and powerup_full benches ramp VDD slowly with PD low, starting the sequencer at zero and at its terminal count; both clear and raise VALID at 1.564 V at ss_cold, and 7 and 8 codes after VALID are wrong (clean-clone CI run at 787369a, 2026-12-25). Open.
   * - L3
     - In power-down every SR latch sits with both inputs high from a symmetric operating point and draws
       1 to 3 mA.
     - moderate
     - PDB forces every SR latch to a defined state; the pd bench enters power-down from conversion.
     - Met. PDB holds every SR latch; the pd bench enters power-down from conversion and prints the smallest SR-latch output difference, the full supply at every corner (signoff run of 2026-12-25).
   * - L4
     - The bias start-up ran without its loads, but VBN carries 0.25 to 0.6 pF of tail gates and VCMI and
       VCML start from 0 V on MIM, so start-up takes about 280 ns more while the sequencer's count does
       not wait.
     - moderate
     - The startup bench carries the array's loads; the sequencer counts from BIASOK.
     - The startup bench carries the array's loads on VBN, VCMI and VCML (t_start at most 305.3 ns, ss_cold). The wakeup and convert benches judge every code after VALID; the project row wakeup_codes is open with 0 to 19 wrong codes over the corners, 19 of 19 at ff_cold (clean-clone CI run at 787369a, 2026-12-25).
   * - L5
     - A plain inverter on CLK draws about 0.64 uA in power-down at ff, 1.98 V and 85 C.
     - moderate
     - The CLK input is a NAND whose enable device sits at the ground side, behind a glitch-free enable.
     - Met. The pd figure is taken with CLK running: at most 0.666 uA; with CLK stopped at most 0.18 uA (signoff run of 2026-12-25).
   * - B1
     - P2 fell at the strobe, so the tap gates opened while the latch decided, and their charge mismatch
       reached the decision (3 sigma of 3.4 mV).
     - serious
     - P2 ends 1.5 ns or more after LAT rises and 1 ns before P1E and P1 rise, at ff_cold and ss_cold;
       comparator benches run on the clock generator's own phases.
     - The offset and regen benches run the comparator on hemwin_clkgen's phases, with the other comparators' phase loads.
   * - B2
     - The latch line was divided by the preamplifier gain alone, without the input and COS dividers, and
       a diode-loaded output recovers slowly after a large VFB step.
     - serious
     - Latch line written as sigma / (A x input divider x COS divider); preamplifier memory has its own
       code-centre line, met by an equalizing switch at the start of P1E.
     - The convert bench steps the 32 code centres in a converging zig-zag with jumps up to 155 mV. The preamplifier output is now equalized at the start of P1E (F2), and the memory bench reads 0.22 to 0.86 mV over the corners. The function row reads no wrong code at tt and 5 to 22 at the other corners (clean-clone CI run at 787369a, 2026-12-25; design notes).
   * - B3
     - At about 5 CPU minutes per simulated microsecond, the benches fill about 30 minutes of CI on 8
       cores before any fault is planted.
     - serious
     - Circuit faults aimed at the comparator's short rows; CPU time of every deck logged in CI.
     - Whole-circuit decks take 2 to 37 CPU minutes each, the ff_cold ones the longest; the CPU time of every deck is logged by CI. CI does not fit in 30 minutes on 8 cores: the clean-clone .ci/run took 2953 s of wall time at ba363eb (2026-12-26), the ff_cold ripple deck 36.5 CPU minutes and convert 34.1. No circuit fault is planted yet (pending).
   * - B4
     - With 30 seeds, a true 3 sigma of 2.5 mV fails the 3.0 mV row at one corner 6 % of the time.
     - moderate
     - The comparator is designed for 3 sigma of 2.4 mV or less.
     - Open: mean plus 3 sigma of 4.16 mV at tt and 9.51 mV at ss_hot over 30 samples, every sample read (signoff sim offset at four corners, 2026-12-26).
   * - R1
     - With a 1 ms supply ramp at ss and -40 C, BIASOK rose near 1.4 V and VALID followed 0.4 us later,
       so some 3000 codes were marked valid below 1.62 V.
     - serious
     - A supply detector gates BIASOK, with a trip that rises at cold and slow corners.
     - A supply detector gates BIASOK (trip 1.45 to 1.56 V over 30 mismatch samples at ss_cold, startup bench). Conversion down to the trip is not yet right at ss_cold (7 and 8 wrong codes): see L2. Open.
   * - R2
     - Comparator charge bends the ladder. A long stay at a window end followed by a step to the middle
       leaves up to 0.6 LSB one period later, which a scrambled sequence never shows.
     - serious
     - The convert bench rests six periods at each window end and then steps to the middle.
     - The convert bench rests six periods at each window end and steps to the middle; the ladder segments are 1.5 kohm. The bend is measured: tap 16 reads -5.3 mV after a rest at the bottom of the window with 13.6 fF of tap charge per volt (F10). With 8.9 fF per volt the function row reads no wrong code at tt. Open with the function rows at the other corners (clean-clone CI run at 787369a, 2026-12-25).
   * - R3
     - No row holds the offset of the drawn comparator, so a layout coupling of 0.5 fF from P1E to one
       preamplifier input (about 9 mV) would pass every check.
     - serious
     - The drawn comparator's analog configuration carries the 3.0 mV offset row with its 30 samples
       and four corners, judged with the mean included.
     - Not built yet: the drawn comparator's analog configuration, with the offset row at its 30 samples and four corners on the extraction, judged with the mean included, is listed in signoff/pending.
   * - R4
     - A ladder left on in power-down draws 2.5 to 3.3 uA that VRP delivers and VRN absorbs, which a
       signed sum of the three supply currents cancels.
     - serious
     - The power-down figure adds the larger magnitude of the VRP and VRN currents to the VDD current.
     - Fixed in the measurement: the pd figure adds the larger of the VRP and VRN current magnitudes to the VDD current, with tests (tests/test_supply_post.py).
   * - R5
     - An offset search by alterparam and reset could draw new mismatch at every step and understate the
       spread.
     - serious
     - The offset is found within one transient, with VFB stepped in fine steps around the tap.
     - Handled. The offset bench finds the threshold in one transient: a binary search of 8, 4, 2 and 1 mV steps, each set by the decision before it, then a staircase of 0.75 mV steps around its estimate. Only if that staircase misses the flip (1 of 120 samples) does the bench search again in two more transients with alterparam and reset, and signoff keeps a run's mismatch across reset: of each corner's 30 samples, 20 to 26 read the same with the two-transient search as with the earlier single-transient staircase and the others one step of 0.75 mV apart, which a new draw of mismatch would not give (signoff sim offset at four corners, schematic, 2026-12-25 and 26, design notes).
   * - F1
     - The preamplifier gain was 3.14 to 3.56 over the corners, below 4, so the latch offset was divided by about 2.3 with the COS divider.
     - serious
     - A pair near weak inversion (W = 2 um since the tap charge was cut, F10), pfet_01v8_lvt diode loads with a quarter-width cross-coupled pfet beside each, its gate referred to VDD through the diode.
     - Met. Project row preamp_gain, at least 4, runs in CI at every corner: 4.61 at ss_cold to 5.88 at ff_cold (clean-clone CI run at 787369a, schematic, 2026-12-25).
   * - F2
     - The comparator remembered 3 to 5 mV of the previous input, through the top-plate reset gates and an 11 ns preamplifier output pole.
     - serious
     - Output equalizer ME1 (4 um) on a local pulse at the start of P1E, a preamplifier output pole of about 2 ns, and 64 fF sampling capacitors so that VFB recovers sooner.
     - Open. Project row comparator_memory, at most 0.25 mV, in CI at every corner: 0.27 mV at tt, 0.22 mV at ff_cold, 0.48 mV at ss_hot and 0.86 mV at ss_cold (clean-clone CI run at 787369a, schematic, 2026-12-25). Wider reset gates met the row (0.14 mV) but put most codes one too low (design notes). make memory-mismatch runs it over 30 fixed-seed samples at tt: 0.08 to 0.32 mV, 2 of 30 over 0.25 mV (schematic, 2026-12-25).
   * - F3
     - VCMI and VCML followed the supply and VCMI took the charge of every VFB jump, which reached the taps through the replica capacitors.
     - serious
     - The requirement is on the taps: Vtap - VFB at the sampling instant within 0.5 mV of its static value.
     - Open. make probes prints VCMI and Vtap - VFB at taps 1, 16 and 31 at every corner: under the supply edge the worst tap is 2.9 to 5.5 mV from its static value, and after the 155 mV jump the middle tap is 3.7 to 5.4 mV from it, against 0.5 mV (make probes, schematic, 2026-12-25). Six bias attempts and an ideal VCMI (scratch) did not bring the jump error down, which points at the charge the comparators draw from the taps (F10) (design notes).
   * - F4
     - With VCMI and VCML ideal, a supply edge at the sampling instant still moved Vtap - VFB by 1.4 mV through the input switches' pfet wells and gates.
     - moderate
     - Wells of the input switches and the drivers of their phases on a filtered supply.
     - Wells built inside the macro with no new pin: the n-wells of the four input and tap switches sit on VWELL, a low-pass of the array supply (about 400 kohm of res_high_po and 0.98 pF of MIM, 0.4 us). The phase drivers stay on VDD: a filter that feeds their 20 uA needs about 1.6 nF (design notes, the supply edge reached the pin and the taps through the switches' wells). The ripple deck reads 0 wrong codes at tt, 7 at ss_hot, 6 at ss_cold and 2 at ff_cold with them, against 13 at tt before (signoff sim ripple, schematic, 2026-12-26), and 0, 6, 5 and 0 with the boost hold as well (clean-clone CI run at 2e33fc7).
   * - F5
     - The offset and regen benches measured from 100 to 110 ns while the bias takes up to 317 ns to start at ss_hot.
     - moderate
     - Measure only after the bias has settled at the slowest corner.
     - Fixed. In these benches the bias starts at its operating point: VBN at 10 ns is within 0.004 mV of its final value at every corner, and VCMI is within about 0.6 mV of its final value by 150 ns at ss_hot. The offset bench reads its threshold from a staircase that starts at 310 ns, after a binary search on the samples from 140 ns that only places the staircase, and gives no figure if VBN moved by more than 2 mV before 140 ns; the regen bench reads its strobes from 320 ns (offset and regen rows in CI).
   * - F6
     - The VFB pin was 2.4 to 2.8 mV short of its source at the sampling instant after a 150 mV jump, uncounted.
     - moderate
     - CS as small as noise allows, and the pin-to-source difference printed.
     - The convert bench prints the pin-to-source difference at every sampling instant; CS is now 64 fF. The largest difference was 0.91 mV at tt, 2.83 mV at ss_hot and 2.87 mV at ss_cold with 2 um input switches (CI signoff run at 6813eef), and with the 1 um switches drawn for F10 it is 0.89 mV at tt, 2.95 mV at ss_hot and 3.68 mV at ss_cold (clean-clone CI run at 787369a, 2026-12-25). Every wrong code of the function row at ss_hot and ss_cold comes with the pin 1.7 to 2.7 mV from its source. The datasheet, with its statement of the drive requirement, is not written yet (pending).
   * - F7
     - The schematics had no wires, and the comparator was typed from a Python table.
     - moderate
     - The comparator is a wired xschem schematic and its own source.
     - Done. xschem/hemwin_comparator.sch is drawn with its signal path wired, and scripts/gen_comparator.py is removed.
   * - F8
     - Active power was 1.462 mW against 1.5 mW, and the bias drew 108 uA.
     - moderate
     - Power budget by block, measured.
     - The power bench prints each block's supply current and the README gives the split. Met at 1.429 mW at tt (clean-clone CI run at 787369a, 2026-12-25). The tail was cut from 12 to 10.5 uA for it, and the plan's 1.35 mW is not reached.
   * - F9
     - CI took about an hour on 8 cores.
     - serious
     - Whole-circuit decks that do not concern wake-up start awake and step only the conversions their rows need.
     - convert, ripple and power start awake; CI prints its wall time and each deck's CPU time. Open on time: the clean-clone .ci/run took 3256 s of wall time on 8 cores before this round, 2765 s at 787369a and 2953 s at ba363eb (2026-12-25 and 26) after the awake state was held without .ic and the offset, regen and power-up decks were shortened. The last two runs did nearly the same work and their decks' analysis times differ by 12 %. After the offset search was made one transient, regen's time step was relaxed and the ripple and power-up decks were cut to what their rows need, the run at d1dc643 took 3253 s (2026-12-26): its offset samples ended at 340 s against 440 s at b9bb4ef, but the same decks ran 14 to 19 % slower than at b9bb4ef, and the power-up decks, started at 2092 s, ended the run. Open: over the 45 minutes (design notes, CI still over 45 minutes at b9bb4ef).
   * - F10
     - The taps carried a static error that followed VFB, up to -2.5 mV after a stay at a window end.
     - serious
     - Static tap error within 0.1 LSB: the top plate's share of the tap charge and the ladder's source resistance budgeted together.
     - Open, cause measured. Each comparator drew 13.6 fF times Vtap - VFB from its tap every cycle, and tap 16 read -5.3 mV after a rest at the bottom of the window and +3.6 mV after one at the top (jump probe copy with the tap current metered, tt). 1 um input switches and a 2 um preamplifier pair cut the charge to 8.9 fF per volt, which cleared function_typical at tt, and a shared 0.8 V node for the tap-side switches (ideal, a diagnosis) cut the VFB dependence to +/-1.4 mV but lifted the taps by 3 to 5 mV through the replica's switch charge. The fix that remains is a driven 0.8 V node with dummies on the replica's bottom plate (design notes, taps bent by the charge that the comparators draw).
   * - G1
     - With COS cut to a third, the latch line grew by the square root of 3.
     - serious
     - Gain, COS, the latch pair and the tail chosen together in one table.
     - The table is in the design notes (gain, COS, latch pair and tail). The offset row stays open (signoff/pending).
   * - G2
     - A gain of 4.4 with a 2.5 ns output pole needed gm/I at the weak-inversion ceiling.
     - serious
     - Equalize the output at the start of P1E, so the pole only settles the stored offset.
     - Built: equalizer pulse at the start of P1E, output pole about 2 to 3 ns at a gain of 4.6 to 5.9. Memory row as F2.
   * - G3
     - A VCMI that is back before the sampling instant still leaves the taps short by the jump's charge times the driver's impedance.
     - serious
     - The requirement stated on the taps, with its levers.
     - Open, as F3. The class-AB VCMI driver cut the tt jump error only from 5.84 to 5.17 mV at 3.2 pF and worsened the ripple error, so it was not kept (design notes).
   * - G4
     - nfet-only input switches do not conduct at ss_cold.
     - serious
     - Input switches stay low-threshold transmission gates.
     - Met. The VFB and tap gates, now 1 um for F10, are 6.61 kohm at 0.72 V and 26.6 kohm at 0.88 V at ss_cold, 1.62 V (signoff sim switch, schematic, 2026-12-25).
   * - G5
     - A feedback driver on VCMI would need its stability shown in both load states.
     - moderate
     - Stability row if such a driver is built.
     - No feedback driver is built, so there is no stability row.
   * - G6
     - VCML at about VDD/2 starved the latch pair at ss_cold.
     - moderate
     - VCML set for the latch pair's overdrive at ss_cold, referred to VSS.
     - VCML is 1.19 V at ss_cold (comparator_op), and tau_r is met there at 73.5 ps (clean-clone CI run at 787369a, schematic).
   * - G7
     - A current source beside the diode with its gate on VSS would change the gain with ripple.
     - moderate
     - Its gate referred to VDD.
     - Built: the cross-coupled pfet's gate sits at the other diode's voltage, referred to VDD.
   * - G8
     - With current-source loads, the off output slews back slowly after a large input.
     - moderate
     - Clamp or equalize the output at the start of P1E.
     - Built: ME1 equalizes the outputs at the start of P1E, and the diode loads stay. The memory bench over 30 seeds is make memory-mismatch.
   * - G9
     - Filtered wells leave the gate coupling of the input switches, 0.5 to 0.7 mV per 100 mV edge.
     - moderate
     - The drivers of the input switches' phases on the filtered supply too.
     - Not built: the wells are filtered, the phase drivers are not (F4). With the edge swept across the period the shared error still moves by up to 1.4 mV at tt (J2).
   * - G10
     - A smaller COS raises the noise.
     - moderate
     - Noise estimated with the real COS and latch before CS is cut.
     - Hand estimate of about 0.35 mV rms with 64 fF CS and COS (design notes). The .noise estimate comes with the model, which is not built yet.
   * - G11
     - A deck started awake may judge codes that had no sampling instant.
     - moderate
     - Initial conditions of a finished wake-up, codes before time zero dropped, bias current printed at time zero.
     - Done in the awake decks and their judge (tests/test_codes_post.py). The awake state is held for the operating point by 1 S sources that let go 1 ps later, which gives the same operating point as .ic in a tenth of the time at ff_cold (design notes).
   * - H1
     - VCMI followed the supply by 17 mV per 100 mV and drifted back over about 50 ns, and each P1E rise
       joined the floating replica top plates to the moved VCMI, which pumped every tap (tap 16 at -3.1 mV
       after a falling edge at tt).
     - serious
     - VCMI from a pfet_01v8_lvt source follower with its gate referred to VSS, fed by cascoded copies;
       VCML from a flipped follower; a boost for the wake-up alone.
     - Project rows vcmi_step_peak, vcmi_step_settled and vcmi_step_recovery (at most 2, 1 and 0.2 mV)
       run in CI at every corner and are open: peak 4.29 to 5.20 mV, settled 1.99 to 2.40 mV and recovery 0.84 to 1.10 mV, worst at ss_hot (clean-clone CI run at 2e33fc7, schematic, 2026-12-27). The square wave now moves VCMI by
       2.1 to 2.4 mV against 14 to 26 mV (make decompose, schematic, 2026-12-26). The core current still
       moves 0.9 % per 100 mV (design notes).
   * - H2
     - The release of the top-plate reset shifted every threshold together, -0.4 to -1 mV at tt and
       -1.6 to -2.5 mV at ff_cold, because the signal plate sits behind the shared pin and the replica
       plate on its own tap.
     - serious
     - A weak replica P1 gate, so that both bottom plates float alike through the edge, minimum-width
       reset pfets with equal dummies, and a reset boost pair on the EQ pulse.
     - Project row threshold_offset (at most 0.5 mV at taps 1, 16 and 31, no mismatch) runs in CI at
       every corner: met, 0.005 to 0.42 mV at the 12 points, worst at ss_hot tap 31 (clean-clone CI run at 2e33fc7, schematic, 2026-12-27), against 2.20 mV at ff_cold before (design notes).
   * - H3
     - A supply edge that crosses the release moves the pin by about 2.4 mV before the sample is taken.
     - serious
     - The input switches' wells and phase drivers on a filtered node inside the macro.
     - Wells built (F4); phase drivers not built. With the filtered wells the pin's kick when an edge
       crosses the release reads 1.9 mV at tt against 3.0 mV, and 1.0 to 2.4 mV over the corners against
       1.7 to 4.0 mV (make decompose, schematic, 2026-12-26). The ripple deck reads 0 wrong codes at tt, 7 at ss_hot, 6 at ss_cold and 2 at ff_cold with them, against 13 at tt before (signoff sim ripple, schematic, 2026-12-26), and 0, 6, 5 and 0 with the boost hold as well (clean-clone CI run at 2e33fc7).
   * - H4
     - The bottom-plate switches hand their channel charge to the tap every cycle, with a sign and size
       that follow VDD.
     - serious
     - The charge traced, and the static tap error held by a row.
     - Traced: +0.059 fC per cycle at 1.7 V and +0.133 fC at 1.9 V into comparator 16, and tap 16 moves
       -0.59 mV for +0.2 V (scratch deck at tt, design notes). Project row tap_error (at most 0.5 mV)
       runs in CI at every corner and is open: 0.20 to 1.26 mV, 4 of 12 points over (clean-clone CI run at 2e33fc7, schematic, 2026-12-27), worst at the ladder's ends at the ss
       corners, where the ladder alone already sat 0.7 to 1.0 mV off.
   * - H5
     - Whole-circuit variant runs gave a count and no cause.
     - moderate
     - A decomposition probe that separates the taps, the pin, VCMI and the comparators' own error.
     - Built: make decompose at every corner and make decompose-sweep across the clock period, 126 s of
       analysis at tt and 353 s at ff_cold (design notes, with the results).
   * - H6
     - Half of the specification's items were not started while variants took the work.
     - serious
     - Rows missed after three attempts stay pending with their best figures, and the work moves on.
     - The model, the logic's benches and flow, the drawn comparator, the planted faults and the datasheet
       are listed in ``signoff/pending`` and come next.
   * - H7
     - A still VCMI alone does not clear the function rows, because the taps bend with the charge that
       follows VFB.
     - serious
     - Precharge of the signal bottom plate from a follower of the middle tap.
     - Not built. Open with the function rows: function 1, 10, 6 and 0 wrong codes at tt, ss_hot, ss_cold and ff_cold, ripple 0, 6, 5 and 0, wakeup_codes 0, 4, 1 and 0, powerup_from_zero 6 and powerup_from_full 5 at ss_cold (clean-clone CI run at 2e33fc7, schematic, 2026-12-27).
   * - J1
     - A pin capacitor large enough to hide the release shift makes the sample lag a moving pin by 0.8 to
       1.5 mV.
     - serious
     - No pin capacitor; the release shift is removed in the comparator (H2).
     - Done: the pin carries only its wiring, and the convert bench prints the pin's distance from its
       source at each sampling instant.
   * - J2
     - After an equal kick the pin recovers in about 11 ns and the taps through the ladder's slowest mode,
       so a supply edge 10 to 40 ns before sampling still reaches Vtap - VFB.
     - serious
     - Small kicks at their source: a still VCMI (H1), the filtered well and phase node (H3).
     - With the new VCMI and the filtered wells, the edge swept across the period at tt moves the shared
       error to +1.30 to +2.20 mV after a rising edge and -0.38 to +0.95 mV after a falling one, against
       +0.80 mV quiet, where the landed design read +1.71 to +2.92 and -1.07 to +1.51 mV (make
       decompose-sweep, schematic, 2026-12-26). It still moves by more than 0.5 mV: VCMI moves 2.2 mV at tt
       under the square wave, and the phases still carry the step. The ripple deck reads 0 wrong codes at tt, 7 at ss_hot, 6 at ss_cold and 2 at ff_cold with them, against 13 at tt before (signoff sim ripple, schematic, 2026-12-26), and 0, 6, 5 and 0 with the boost hold as well (clean-clone CI run at 2e33fc7).
   * - J3
     - VCMI used nfet_03v3_nvt, a 3.3 V device, and a 4 mS driver would break the power row.
     - serious
     - VCMI and VCML from 1.8 V devices, the boost only during the wake-up.
     - Done: no 3.3 V device is left. The power row holds at 1.427 mW at tt (clean-clone CI run at 2e33fc7, schematic, 2026-12-27) with the split by block in the
       README.
   * - J4
     - A bench that models the pin with a capacitor through 1 kohm measures the bench.
     - serious
     - Benches that stand in for the pin drive it as the array does.
     - No pin capacitor was added, so the memory bench's pin model is unchanged. The offset bench drives
       a single comparator through 1 kohm, so its mean now carries the bench (design notes). Open with the
       offset row.
   * - J5
     - A feedback divider of 50 to 100 kohm cannot drive the pin.
     - moderate
     - The datasheet states that VFB needs a buffer or a filter capacitor.
     - Open: the datasheet is not written yet (``signoff/pending``).
   * - K1
     - The VCMI wake-up boost fired after large VFB falls, lifting the middle taps 3 mV.
     - serious
     - Boost held off after its first stop until BIASOK falls.
     - Convert deck: sequences right at tt (CI run at 2e33fc7); function_typical open.
   * - K2
     - After VFB returns into the window from 0 V or 1.2 V, the first code can be one code off at tt.
     - moderate
     - None; the README states it.
     - Open with function_typical.
