# hemwin

hemwin is a 5-bit windowed flash ADC hard macro for the digital voltage loop of a buck converter, built
from SKY130 1.8 V devices. Every 40 ns (25 MS/s) it compares the feedback voltage VFB with 31 ladder taps
spaced 5 mV apart between VRN (0.72 V) and VRP (0.88 V), and returns the error VREF − VFB as a signed 5-bit
code, ERR = floor((0.8 V − VFB) / 5 mV), clipped to −16 and +15. Each comparator samples VFB on a
capacitor against a replica branch that holds its tap on an equal capacitor, so clock feed-through and
supply steps arrive as common mode, and auto-zeroes its preamplifier by output offset storage.

```
 VRP ─┬────────────┐                          VFB ──────────────┐
     MIM  hemwin_ladder: 32 × res_high_po,                       │
 VRN ─┴── MIM on every tap, PD switch   ┌────────────────────────▼───────┐
                             T[31:1]  ─►  hemwin_array: 31 × comparator  ├─ D[31:1] ─► hemwin_logic ─► ERR[4:0], VALID
                                        └──▲────────────▲─────────────────┘               ▲   ▲
 CLK ─► hemwin_clkgen (PD-gated, non-overlapping) ─ LAT, P2, P1E, P1 (+ complements) ─────┘   │ CLKL
 PD ──► hemwin_bias (constant-gm, start-up) ─ VBN, VCMI, VCML ──┘           BIASOK ───────────┘
```

## Results

hemwin converts at every corner with every block drawn as transistors. At typical every code of the
function bench is right except the first one after VFB comes back into the window from far outside it,
which can be one code off: the bench reads one wrong code where VFB returns from 0 V to the code 0
centre, and a return from 1.2 V fails in the same way (a whole-circuit step run at tt, schematic, that
is not one of the sign-off benches; `signoff/pending`, function_typical). Every code of the ripple bench
is right at typical and ff_cold, but codes after large steps are still wrong at the slow corners, VCMI
still follows a supply step by about 2 mV, and the comparator's offset and memory are open, so sign-off
ends in SIGNOFF OPEN with those rows listed in `signoff/pending`. Every figure holds with VFB, VRP and
VRN each driven through 1 kohm or less, so a feedback divider needs a buffer. Every figure below comes
from the schematic (no layout is drawn yet), from the clean-clone `.ci/run` at commit 2e33fc7
(2026-12-27), which runs `signoff run signoff/hemwin.toml -j 8`; the worst corner is named. That run
took 3239 s of wall time on 8 cores; its decks' analysis time alone, 23034 s, is more than 45 minutes on
8 cores (design notes, CI over 45 minutes by its CPU time alone).

| row | limit | figure | corner | netlist | status |
|---|---|---|---|---|---|
| offset, mean and 3 sigma over 30 samples | within 3.0 mV | -8.59 to +10.11 mV at ss_hot (-4.44 to +5.29 at tt, -5.17 to +5.41 at ss_cold, -5.14 to +5.89 at ff_cold) | every corner | schematic | open |
| tau_r | at most 150 ps | 71.0 ps | ss_cold (51.1 to 71.0) | schematic | met |
| function_typical, wrong codes | 0 | 1 | tt | schematic | open |
| function, wrong codes | 0 | 10 | ss_hot (1 at tt, 6 at ss_cold, 0 at ff_cold) | schematic | open |
| function_conversions | at least 32 | 57 | every corner | schematic | met |
| ripple, wrong codes | 0 | 6 | ss_hot (0 at tt and ff_cold, 5 at ss_cold) | schematic | open |
| ripple_conversions | at least 50 | 50 | every corner | schematic | met |
| wakeup | at most 1000 ns | 711.6 ns | ss_cold | schematic | met |
| bias_startup | at most 1000 ns | 326.6 ns | ss_cold | schematic | met |
| pd_current, 85 C | at most 2 uA | 0.74 uA | ff, 1.98 V | schematic | met (stretch 0.5 uA missed) |
| power | at most 1.5 mW | 1.427 mW | tt | schematic | met |
| model_agreement, logic rows | | not built | | | open |
| preamp_gain (project row, review F1) | at least 4 | 4.61 | ss_cold (4.61 to 5.88) | schematic | met |
| comparator_memory (project row, review F2) | at most 0.25 mV | 0.91 mV | ss_cold (0.22 at tt, 0.32 at ss_hot, 0.24 at ff_cold) | schematic | open |
| vcmi_step_peak (project row, review H1) | at most 2 mV | 5.20 mV | ss_hot (4.29 to 5.20) | schematic | open |
| vcmi_step_settled (project row, review H1) | at most 1 mV | 2.40 mV | ss_hot (1.99 to 2.40) | schematic | open |
| vcmi_step_recovery (project row, review H1) | at most 0.2 mV | 1.10 mV | ss_hot (0.84 to 1.10) | schematic | open |
| threshold_offset, taps 1, 16 and 31 (project row, review H2) | at most 0.5 mV | 0.42 mV | ss_hot, tap 31 (0.005 to 0.42) | schematic | met |
| tap_error, taps 1, 16 and 31 (project row, review H4) | at most 0.5 mV | 1.26 mV | ss_hot, tap 31 (0.20 to 1.26, 4 of 12 points over) | schematic | open |
| wakeup_codes (project row, review L4) | 0 | 4 | ss_hot (0 at tt and ff_cold, 1 at ss_cold) | schematic | open |
| powerup_from_zero, powerup_from_full (project rows, review L2 and R1) | 0 | 6 and 5, VALID at 1.564 V | ss_cold | schematic | open |
| powerup_conversions (project row) | at least 15 | 20 | ss_cold | schematic | met |

No 3.3 V or 5 V device is left in the design: VCMI and VCML come from 1.8 V followers referred to VSS.
The power bench splits the active supply current at tt by block (the same run):

| block | current |
|---|---|
| clock generator | 168.7 uA |
| bias | 102.4 uA |
| comparator array | 515.7 uA |
| logic | 6.0 uA |
| VRP and VRN | 3.5 and 3.4 uA |
| VDD in all | 792.8 uA, 1.427 mW |

## Use

You need the SKY130 kit (sky130A under `$PDK_ROOT`), xschem, Yosys, ngspice, Python 3 with NumPy and
pytest, and `signoff`, the sign-off command installed on this machine. `signoff` judges every row of the
specification from the benches in `benches/`. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the converter at the typical corner and print its codes:

```
make convert
```

It prints every code with the VFB that was sampled, how far the VFB pin was from its source at that
instant, the lowest VCMI in the cycle before it and whether the VCMI wake-up boost fired in that cycle,
and the sign-off figures, whatever the verdict. The run starts awake from the operating point, so the
code registered before the first sampling instant is listed but not judged.

Run the tests of the project's own scripts:

```
make test
```

Some runs are too long or too narrow for CI. Their results are recorded in `doc/design_notes.rst`.

| target | run |
|---|---|
| `make probes` | VCMI and Vtap - VFB at taps 1, 16 and 31 at every sampling instant, under the supply square wave and after a 155 mV jump, at every corner |
| `make decompose` | at every corner, comparators 16 and 17 with VFB between their taps under the supply square wave: at each sampling instant VDD, the pin's error, VCMI, both taps, the error the two comparators share, split from their gain, and what is left of it once the taps and the pin are taken out |
| `make decompose-sweep` | the same probe at tt with the supply edge at ten phases of the clock period, one line of worst shared errors each |
| `make memory-mismatch` | the comparator memory bench over 30 fixed-seed mismatch samples at tt |
| `make switches` | input switch resistance at 0.72 V and 0.88 V at ss_cold and tt |
| `make vcmi-load` | VCMI under a 100 uA, 40 ns load step at every corner: its overshoot, its recovery, and how often the wake-up boost fires |
| `make crossings` | each block's shortest bench at ff 85 C 1.62 V and with the passives against the transistors |
| `make phases` | phase order and widths of the clock generator at every corner |
| `make ripple-sweep`, `make thresholds`, `make ladder-corners`, `make comparator-op` | ripple phase sweep, threshold reads, ladder taps and comparator operating point |

`make all` netlists the leaf schematics into `build/xschem/` and synthesises the logic into
`build/logic/hemwin_logic.spice`, a netlist of the kit's standard cells that the whole-circuit decks
simulate as transistors. `make signoff` runs the full sign-off, which CI runs on every change
(`.ci/run`).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics: hemwin_ladder, hemwin_comparator, hemwin_clkgen, hemwin_bias |
| spice/ | hemwin_array (31 comparators and the low-pass that holds their switches' wells), hemwin_core (the blocks, each on its own supply pin) and hemwin (top level, all supply pins on VDD), hand-written |
| rtl/ | hemwin_logic, the sequencer, ones counter and output register |
| scripts/ | logic synthesis and expansion, and the generator of the ladder schematic |
| benches/ | one ngspice deck per row, the whole-circuit fixture, stimulus and post scripts |
| signoff/ | the specification's limits, hemwin.toml and the pending list |
| tests/ | tests of the project's scripts, with their inputs in tests/cases/ |
| doc/ | design review table and design notes |

The ladder schematic is typed out by `scripts/gen_ladder.py` from its device table. The other three
schematics, the array and the top level are hand-written, and the comparator schematic is drawn with
its signal path wired.
