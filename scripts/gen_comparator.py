#!/usr/bin/env python3
"""Type out xschem/hemwin_comparator.sch from the device table below."""

import sys


FET_ATTR = ("nf=1 mult=1 ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VFB"), ("ipin", "TAP"), ("ipin", "VBN"),
         ("ipin", "VCMI"), ("ipin", "VCML"), ("ipin", "P1"), ("ipin", "P1B"), ("ipin", "P1E"),
         ("ipin", "P1EB"), ("ipin", "P2"), ("ipin", "P2B"), ("ipin", "LAT"), ("ipin", "LATB"),
         ("ipin", "PDB"), ("opin", "D")]

# device table
# Each group is (label, devices). A transistor is (name, model, D, G, S, B, W, L, reason)
# and a capacitor is (name, "cap", top plate, bottom plate, W, L, reason).
N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"

# sizes shared by several devices
S = dict(cs=6.5, cos=5.5, lw=3, llw=2, pw=1.68, pl=1.4, lin_w=6, lin_l=1, ccn=2, ccp=2, eqd_l=3)

def tg(prefix, a, b, gn, gp, w, why):
    return [(f"MN{prefix}", NL, a, gn, b, "VSS", w, 0.15, why),
            (f"MP{prefix}", PL, a, gp, b, "VDD", w, 0.35, why)]

def held_switch(prefix, node, ref, why, dummy_why, w=None):
    """A P1E transmission gate from node to ref, with half-width dummies on node."""
    w = w or S["lw"]
    return tg(prefix, node, ref, "P1E", "P1EB", w, why) + [
        (f"MN{prefix}D", NL, node, "P1EB", node, "VSS", w / 2, 0.15, dummy_why),
        (f"MP{prefix}D", PL, node, "P1E", node, "VDD", w / 2, 0.35, dummy_why)]

GROUPS = [
    ("input switches", tg("S1", "BS", "VFB", "P1", "P1B", 2, "low Vt, 2 um keeps the gate near 13 kohm at 0.88 V at ss_cold, so the top plate resets within the equalizer pulse")
        + tg("S2", "BS", "TAP", "P2", "P2B", 2, "low Vt, equal to the VFB gate so both paths load the tap alike")
        + tg("R1", "BR", "TAP", "P1", "P1B", 2, "replica of the VFB gate, tap on both phases")
        + tg("R2", "BR", "TAP", "P2", "P2B", 2, "replica of the tap gate")),
    ("sampling capacitors", [
        ("CS", "cap", "INP", "BS", S["cs"], S["cs"], "about 90 fF, bottom plate on the driven side, kT/C and input divider"),
        ("CR", "cap", "INM", "BR", S["cs"], S["cs"], "equal to CS so feed-through and supply steps are common mode")]),
    ("auto-zero switches",
        held_switch("Z1", "INP", "VCMI", "balanced low Vt gate, 3 um, a few kohm so the recovery current of VFB leaves no stored input",
                    "half-width dummy takes the channel charge back")
        + held_switch("Z2", "INM", "VCMI", "equal to the signal side", "equal to the signal side dummy")),
    ("preamplifier", [
        ("M1", N, "OUTA", "INP", "TAILN", "VSS", 4, 0.25, "near weak inversion for gm/I, still a small gate on the top plate; its offset is stored"),
        ("M2", N, "OUTB", "INM", "TAILN", "VSS", 4, 0.25, "equal to M1"),
        ("M3", PL, "OUTA", "OUTA", "VDD", "VDD", S["pw"], S["pl"], "low Vt diode, carries two thirds of the branch current and sets the common mode"),
        ("M4", PL, "OUTB", "OUTB", "VDD", "VDD", S["pw"], S["pl"], "equal to M3"),
        ("M6", PL, "OUTA", "OUTB", "VDD", "VDD", 0.42, S["pl"], "cross-coupled beside the diode, a quarter of its width, lifts the gain to 5.6 to 6.7; its gate sits at the diode voltage, so it follows VDD"),
        ("M7", PL, "OUTB", "OUTA", "VDD", "VDD", 0.42, S["pl"], "equal to M6"),
        ("M5", N, "TAILN", "VBN", "VSS", "VSS", 4, 1, "agreed tail, 4x the W=1 L=1 bias diode gives 12 uA"),
        ("ME1", NL, "OUTA", "EQ", "OUTB", "VSS", 4, 0.15, "one symmetric equalizer, 4 um clears a full decision within the pulse"),
        ("MP5", P, "OUTA", "PDB", "VDD", "VDD", 0.42, 0.18, "holds OUTA at VDD in power-down, else the diode load charges it in weak inversion for microseconds; L=0.18 against leakage"),
        ("MP6", P, "OUTB", "PDB", "VDD", "VDD", 0.42, 0.18, "equal to MP5")]),
    ("equalizer delay", [
        ("MD1", N, "DL1", "P1E", "VSS", "VSS", 0.42, S["eqd_l"], "long channel sets the pulse, 2 to 5 ns over corners"),
        ("MD2", P, "DL1", "P1E", "VDD", "VDD", 0.42, S["eqd_l"], "long channel sets the pulse"),
        ("MD3", N, "DL2", "DL1", "VSS", "VSS", 0.42, S["eqd_l"], "long channel sets the pulse"),
        ("MD4", P, "DL2", "DL1", "VDD", "VDD", 0.42, S["eqd_l"], "long channel sets the pulse"),
        ("MD5", N, "EQ", "P1EB", "VSS", "VSS", 0.42, 0.15, "pulse NOR, minimum, drives one gate"),
        ("MD6", N, "EQ", "DL2", "VSS", "VSS", 0.42, 0.15, "pulse NOR, ends the pulse after two delays"),
        ("MD7", P, "EQN", "P1EB", "VDD", "VDD", 0.84, 0.18, "pulse NOR, series pull-up at twice the width, L=0.18 holds VDD in power-down with little leakage"),
        ("MD8", P, "EQ", "DL2", "EQN", "VDD", 0.84, 0.18, "pulse NOR, series pull-up, L=0.18 against leakage")]),
    ("offset storage", [
        ("COSA", "cap", "LA", "OUTA", S["cos"], S["cos"], "about 65 fF, output time constant near 4 ns at a gain of 6"),
        ("COSB", "cap", "LB", "OUTB", S["cos"], S["cos"], "equal to COSA")]
        + held_switch("Z3", "LA", "VCML", "balanced low Vt gate, 2 um, released by P1E with the inputs", "half-width dummy", S["llw"])
        + held_switch("Z4", "LB", "VCML", "equal to the signal side", "half-width dummy", S["llw"])),
    ("power-down hold", [
        ("MQ1", N, "PDL", "PDB", "VSS", "VSS", 0.42, 0.15, "local inverter, makes the active-high PD from PDB"),
        ("MQ2", P, "PDL", "PDB", "VDD", "VDD", 0.42, 0.18, "local inverter, L=0.18 against leakage"),
        ("MQ3", N, "LA", "PDL", "VSS", "VSS", 0.42, 0.5, "holds LA low in power-down, so COSA stops discharging into the held OUTA; L=0.5 keeps its leakage off LA in operation"),
        ("MQ4", N, "LB", "PDL", "VSS", "VSS", 0.42, 0.5, "equal to MQ3")]),
    ("latch", [
        ("ML1", N, "XA", "LA", "LT", "VSS", S["lin_w"], S["lin_l"], "large area, its mismatch is divided by the preamplifier alone"),
        ("ML2", N, "XB", "LB", "LT", "VSS", S["lin_w"], S["lin_l"], "equal to ML1"),
        ("ML0", N, "LT", "LAT", "LS", "VSS", 4, 0.15, "strobe, wide for a fast start"),
        ("ML7", N, "LS", "P1EB", "VSS", "VSS", 4, 0.15, "ends the evaluation when P1E rises"),
        ("ML3", NL, "OA", "OB", "XA", "VSS", S["ccn"], 0.3, "low Vt, regenerates at 1.62 V and -40 C, four times the minimum area for its share of the offset"),
        ("ML4", NL, "OB", "OA", "XB", "VSS", S["ccn"], 0.3, "equal to ML3"),
        ("ML5", PL, "OA", "OB", "VDD", "VDD", S["ccp"], 0.35, "low Vt, balances the n side for tau_r"),
        ("ML6", PL, "OB", "OA", "VDD", "VDD", S["ccp"], 0.35, "equal to ML5"),
        ("MR1", PL, "OA", "LAT", "VDD", "VDD", 0.42, 0.35, "reset to VDD while LAT is low"),
        ("MR2", PL, "OB", "LAT", "VDD", "VDD", 0.42, 0.35, "reset to VDD while LAT is low"),
        ("MR3", PL, "XA", "LAT", "VDD", "VDD", 0.42, 0.35, "resets the inner node, no memory"),
        ("MR4", PL, "XB", "LAT", "VDD", "VDD", 0.42, 0.35, "resets the inner node, no memory"),
        ("MR5", PL, "OA", "P1EB", "VDD", "VDD", 0.42, 0.35, "resets while P1E holds the inputs, so the reset kick is not stored"),
        ("MR6", PL, "OB", "P1EB", "VDD", "VDD", 0.42, 0.35, "equal to MR5"),
        ("MR7", PL, "XA", "P1EB", "VDD", "VDD", 0.42, 0.35, "equal to MR5"),
        ("MR8", PL, "XB", "P1EB", "VDD", "VDD", 0.42, 0.35, "equal to MR5")]),
    ("decision hold", [
        ("MS1", N, "SM1", "OA", "VSS", "VSS", 0.84, 0.15, "set NAND, OA low means VFB above TAP, at the stack foot so its load does not follow D"),
        ("MS2", N, "D", "DB", "SM1", "VSS", 0.84, 0.15, "set NAND"),
        ("MS3", P, "D", "OA", "VDD", "VDD", 0.84, 0.18, "set NAND, L=0.18 because the short pfet leaks with VDD across it in power-down"),
        ("MS4", P, "D", "DB", "VDD", "VDD", 0.84, 0.18, "set NAND"),
        ("MS5", N, "SM2", "OB", "VSS", "VSS", 0.84, 0.15, "reset NAND, loads OB exactly as MS1 loads OA"),
        ("MS6", N, "SM3", "D", "SM2", "VSS", 0.84, 0.15, "reset NAND"),
        ("MS7", N, "DB", "PDB", "SM3", "VSS", 0.84, 0.15, "PDB low holds DB high and D low"),
        ("MS8", P, "DB", "OB", "VDD", "VDD", 0.84, 0.18, "reset NAND"),
        ("MS9", P, "DB", "D", "VDD", "VDD", 0.84, 0.18, "reset NAND"),
        ("MS10", P, "DB", "PDB", "VDD", "VDD", 0.84, 0.18, "reset NAND")]),
]

def fet_lines(x, y, dev, out):
    name, model, d, g, s, b, w, l, why = dev
    out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} {FET_ATTR} model={model} spiceprefix=X}}")
    pmos = model.startswith("pfet")
    pins = [(20, -30, s if pmos else d), (-20, 0, g), (20, 30, d if pmos else s), (20, 0, b)]
    for i, (dx, dy, net) in enumerate(pins):
        flip = 0 if dx < 0 else 1
        out.append(f"C {{lab_pin.sym}} {x+dx} {y+dy} 0 {flip} {{name=l_{name}_{i} lab={net}}}")
    out.append(f"T {{{why}}} {x+70} {y-10} 0 0 0.2 0.2 {{}}")

def cap_lines(x, y, dev, out):
    name, _, top, bottom, w, l, why = dev
    out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
    out.append(f"C {{lab_pin.sym}} {x} {y-30} 0 1 {{name=l_{name}_0 lab={top}}}")
    out.append(f"C {{lab_pin.sym}} {x} {y+30} 0 1 {{name=l_{name}_1 lab={bottom}}}")
    out.append(f"T {{{why}}} {x+70} {y-10} 0 0 0.2 0.2 {{}}")

def main(path):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {hemwin comparator} 0 -300 0 0 0.4 0.4 {}",
           "T {Generated by scripts/gen_comparator.py from its device table. Edit the table, not this file.} 0 -360 0 0 0.3 0.3 {}"]
    for i, (kind, net) in enumerate(PORTS):
        flip = 1 if kind == "iopin" else 0
        out.append(f"C {{{kind}.sym}} -400 {-200 + 30*i} 0 {flip} {{name=p{i+1} lab={net}}}")
    x = 0
    for label, devices in GROUPS:
        y = 0
        out.append(f"T {{{label}}} {x} {y-120} 0 0 0.3 0.3 {{}}")
        for dev in devices:
            if dev[1] == "cap":
                cap_lines(x, y, dev, out)
            else:
                fet_lines(x, y, dev, out)
            y += 140
        x += 900
    open(path, "w").write("\n".join(out) + "\n")

if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xschem/hemwin_comparator.sch")
    print("wrote the comparator schematic")
