Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and the plan.
They worked concrete cases by hand arithmetic and small numeric models. A second reading of the plan added
the cases R1 to R5. The table keeps each failing case, its severity, the fix taken into the design, the test
or run that covers it, and where it stands now. A case marked open is also listed in ``signoff/pending``.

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
     - STATUS_O1
   * - O2
     - Standard-threshold diode loads at ss_hot and ss_cold with VCMI at 0.95 V leave the input pair with
       no VDS, so its gain collapses and the latch offset is not divided.
     - serious
     - Diode loads in pfet_01v8_lvt; VCMI from a replica of the preamplifier.
     - STATUS_O2
   * - O3
     - COS was released 1.5 ns after P1E while the preamplifier still answered the P1E charge, which bows
       the thresholds by up to 5 mV.
     - serious
     - COS is released by P1E itself; balanced P1E switches with dummies, whose unstored mismatch has
       its own budget line.
     - STATUS_O3
   * - O4
     - With standard devices at ss_cold and 1.62 V the latch inverters never both conduct, so tau_r is
       0.2 to 0.5 ns.
     - serious
     - Cross-coupled pair in nfet_01v8_lvt and pfet_01v8_lvt.
     - STATUS_O4
   * - O5
     - A standard nfet PD switch at the VRN end is at threshold at ss_cold and adds several kohm that the
       end segment cannot absorb.
     - moderate
     - nfet_01v8_lvt switch under 0.2 kohm at ss_cold.
     - STATUS_O5
   * - L1
     - The supply edge couples 2 to 12 fF per tap through well junctions and gates that are on, which is
       not common mode at the taps.
     - serious
     - As O1.
     - STATUS_L1
   * - L2
     - With PD as the only reset, a slow supply ramp with PD low can start the sequencer at its terminal
       count and raise VALID over codes from an unbiased array.
     - serious
     - BIASOK joins PD in the logic's asynchronous reset, and stays low until the supply can convert.
     - STATUS_L2
   * - L3
     - In power-down every SR latch sits with both inputs high from a symmetric operating point and draws
       1 to 3 mA.
     - moderate
     - PDB forces every SR latch to a defined state; the pd bench enters power-down from conversion.
     - STATUS_L3
   * - L4
     - The bias start-up ran without its loads, but VBN carries 0.25 to 0.6 pF of tail gates and VCMI and
       VCML start from 0 V on MIM, so start-up takes about 280 ns more while the sequencer's count does
       not wait.
     - moderate
     - The startup bench carries the array's loads; the sequencer counts from BIASOK.
     - STATUS_L4
   * - L5
     - A plain inverter on CLK draws about 0.64 uA in power-down at ff, 1.98 V and 85 C.
     - moderate
     - The CLK input is a NAND whose enable device sits at the ground side, behind a glitch-free enable.
     - STATUS_L5
   * - B1
     - P2 fell at the strobe, so the tap gates opened while the latch decided, and their charge mismatch
       reached the decision (3 sigma of 3.4 mV).
     - serious
     - P2 ends 1.5 ns or more after LAT rises and 1 ns before P1E and P1 rise, at ff_cold and ss_cold;
       comparator benches run on the clock generator's own phases.
     - STATUS_B1
   * - B2
     - The latch line was divided by the preamplifier gain alone, without the input and COS dividers, and
       a diode-loaded output recovers slowly after a large VFB step.
     - serious
     - Latch line written as sigma / (A x input divider x COS divider); preamplifier memory has its own
       code-centre line, met by an equalizing switch at the start of P1E.
     - STATUS_B2
   * - B3
     - At about 5 CPU minutes per simulated microsecond, the benches fill about 30 minutes of CI on 8
       cores before any fault is planted.
     - serious
     - Circuit faults aimed at the comparator's short rows; CPU time of every deck logged in CI.
     - STATUS_B3
   * - B4
     - With 30 seeds, a true 3 sigma of 2.5 mV fails the 3.0 mV row at one corner 6 % of the time.
     - moderate
     - The comparator is designed for 3 sigma of 2.4 mV or less.
     - STATUS_B4
   * - R1
     - With a 1 ms supply ramp at ss and -40 C, BIASOK rose near 1.4 V and VALID followed 0.4 us later,
       so some 3000 codes were marked valid below 1.62 V.
     - serious
     - A supply detector gates BIASOK, with a trip that rises at cold and slow corners.
     - STATUS_R1
   * - R2
     - Comparator charge bends the ladder. A long stay at a window end followed by a step to the middle
       leaves up to 0.6 LSB one period later, which a scrambled sequence never shows.
     - serious
     - The convert bench rests six periods at each window end and then steps to the middle.
     - STATUS_R2
   * - R3
     - No row holds the offset of the drawn comparator, so a layout coupling of 0.5 fF from P1E to one
       preamplifier input (about 9 mV) would pass every check.
     - serious
     - The drawn comparator's analog configuration carries the 3.0 mV offset row with its 30 samples
       and four corners, judged with the mean included.
     - STATUS_R3
   * - R4
     - A ladder left on in power-down draws 2.5 to 3.3 uA that VRP delivers and VRN absorbs, which a
       signed sum of the three supply currents cancels.
     - serious
     - The power-down figure adds the larger magnitude of the VRP and VRN currents to the VDD current.
     - STATUS_R4
   * - R5
     - An offset search by alterparam and reset could draw new mismatch at every step and understate the
       spread.
     - serious
     - The offset is found within one transient, with VFB stepped in fine steps around the tap.
     - STATUS_R5
