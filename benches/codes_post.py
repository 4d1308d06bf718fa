#!/usr/bin/env python3
"""Judge the codes of a whole-circuit run against the VFB held at each sampling instant."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import waveforms
from waveforms import PostError, crossings

VREF = 0.8
LSB = 0.005
CODE_MIN = -16
CODE_MAX = 15
ERR_BITS = ["v(err0)", "v(err1)", "v(err2)", "v(err3)", "v(err4)"]
REQUIRED = ["time", "v(clk)", "v(pd)", "v(vfb)", "v(xdut.p1e)", "v(xdut.p1eb)", "v(valid)"] + ERR_BITS
SOURCE = "v(vfb_src)"
BIAS_METER = "i(vmeter_bias)"
VCMI = "v(xdut.vcmi)"
BOOST_GATE = "v(xdut.xbias.bgp)"

# The VCMI boost pfet counts as firing once its gate is this far below the supply.
BOOST_DRIVE = 0.4

POWERUP_COLUMNS = ["v(vdd)"] + [f"v(xdut.xlogic.count_{bit})" for bit in range(4)]
# Sequencer states that a power-up deck starts from: (count, VALID).
POWERUP_STARTS = {"zero": (0, False), "full": (10, True)}

SWEEP_COLUMNS = ["v(xdut.t16)", "v(vfb_src)"]
SWEEP_SETTLE_SAMPLES = 3
THRESHOLD_SETTLE_SAMPLES = 3
VRN = 0.72

# The sampling edge starts where P1EB passes this share of the supply. Its kick on VFB
# begins with the first movement of P1EB, so VFB is read this long ahead of that crossing.
EDGE_START = 0.1
EDGE_LEAD = 0.1e-9
EDGE_WINDOW = 3e-9

# ERR and VALID are read this long after the CLK fall that registers them.
READ_DELAY = 10e-9
# A sampling instant is registered by the first CLK fall at least this long after it.
REGISTER_GUARD = 5e-9


def read_table(path):
    return waveforms.read_table(path, REQUIRED)


def ideal_code(vfb, vref=VREF, lsb=LSB):
    code = math.floor((vref - vfb) / lsb)
    return max(CODE_MIN, min(CODE_MAX, code))


def decode(bits):
    value = sum(bit << index for index, bit in enumerate(bits))
    return value - 32 if value >= 16 else value


def levels(table, supply):
    """Signals as shares of the supply: of v(vdd) where the run saved it, else of the CLK peak."""
    if "v(vdd)" in table:
        vdd = table["v(vdd)"]
        if np.min(vdd) < 0.5:
            raise PostError(f"VDD falls to {np.min(vdd):.3f} V, too low to read logic levels")
        return lambda name: table[name] / vdd
    return lambda name: table[name] / supply


def judge(table, vref=VREF, lsb=LSB, valid_only=True):
    """Return one record per sampling instant whose code was registered inside the run."""
    time = table["time"]
    supply = float(np.max(table["v(clk)"]))
    if supply < 1.0:
        raise PostError(f"CLK never rises above 1 V (peak {supply:.3f} V)")
    level = levels(table, supply)
    clock_falls = crossings(time, level("v(clk)"), 0.5, falling=True)
    samples = crossings(time, level("v(xdut.p1e)"), 0.5, falling=True)
    if len(samples) == 0:
        raise PostError("P1E never falls")
    edge_starts = crossings(time, level("v(xdut.p1eb)"), EDGE_START, falling=False)
    bias = VCMI in table and BOOST_GATE in table
    if bias:
        supply_trace = table["v(vdd)"] if "v(vdd)" in table else np.full_like(time, supply)
        boost_drive = supply_trace - table[BOOST_GATE]
    records = []
    for index, sample in enumerate(samples):
        later = clock_falls[clock_falls > sample + REGISTER_GUARD]
        if len(later) == 0:
            continue
        read = later[0] + READ_DELAY
        if read > time[-1]:
            continue
        bits = [int(np.interp(read, time, level(name)) > 0.5) for name in ERR_BITS]
        valid = np.interp(read, time, level("v(valid)")) > 0.5
        # Read VFB just before P1EB starts to rise, ahead of the top-plate switches opening.
        # From there on the sampling edge kicks VFB through the still-closed P1 gates, and the
        # held sample does not see that kick.
        edges = edge_starts[(edge_starts <= sample) & (edge_starts > sample - EDGE_WINDOW)]
        if len(edges) == 0:
            raise PostError(f"no rise of P1EB just before the P1E fall at {sample * 1e9:.1f} ns")
        instant = edges[-1] - EDGE_LEAD
        vfb = float(np.interp(instant, time, table["v(vfb)"]))
        record = {
            "sample_ns": sample * 1e9,
            "read_ns": read * 1e9,
            "vfb": vfb,
            "expected": ideal_code(vfb, vref, lsb),
            "code": decode(bits),
            "valid": bool(valid),
        }
        if SOURCE in table:
            record["settle"] = vfb - float(np.interp(instant, time, table[SOURCE]))
        if bias:
            # Take VCMI and the boost over the cycle that ends at this sampling instant.
            cycle = (time > (samples[index - 1] if index else time[0])) & (time <= sample)
            record["vcmi_low"] = float(np.min(table[VCMI][cycle]))
            record["boost"] = bool(np.max(boost_drive[cycle]) > BOOST_DRIVE)
        records.append(record)
    if valid_only:
        records = [record for record in records if record["valid"]]
    return records


def unsampled_codes(table):
    """Codes registered inside the run whose sampling instant lies before time zero.

    Every CLK fall registers a code. Those that come before the registration of the first
    sampling instant inside the run hold decisions that the run never sampled.
    """
    time = table["time"]
    supply = float(np.max(table["v(clk)"]))
    level = levels(table, supply)
    clock_falls = crossings(time, level("v(clk)"), 0.5, falling=True)
    samples = crossings(time, level("v(xdut.p1e)"), 0.5, falling=True)
    first = samples[0] + REGISTER_GUARD if len(samples) else time[-1]
    codes = []
    for fall in clock_falls[clock_falls <= first]:
        read = fall + READ_DELAY
        if read > time[-1]:
            continue
        bits = [int(np.interp(read, time, level(name)) > 0.5) for name in ERR_BITS]
        codes.append({
            "read_ns": read * 1e9,
            "code": decode(bits),
            "valid": bool(np.interp(read, time, level("v(valid)")) > 0.5),
        })
    return codes


def check_awake_start(table, dropped):
    """Fail unless the run starts as a finished wake-up: VALID high, holding the code of VFB.

    The deck sets the SR latches and the output register to the code of VFB at time zero, and
    the first CLK fall registers that code again, so a state the solver chose shows up there.
    """
    supply = float(np.max(table["v(clk)"]))
    if table["v(valid)"][0] < 0.5 * supply:
        raise PostError(f"VALID is {table['v(valid)'][0]:.3f} V at time zero, not high")
    if not dropped:
        raise PostError("no code registered before the first sampling instant")
    start = ideal_code(float(table["v(vfb)"][0]))
    first = dropped[0]
    if not first["valid"] or first["code"] != start:
        raise PostError(f"the first code registered is {first['code']} with VALID {int(first['valid'])}, "
                        f"not the code {start} of VFB at time zero")


def bias_current_at_start(table):
    """Current drawn by the bias block at time zero, in A."""
    if BIAS_METER not in table:
        raise PostError(f"missing column {BIAS_METER}")
    return float(table[BIAS_METER][0])


def settle_error(records):
    """The pin's largest distance from its source at a sampling instant, in V, with its sign."""
    if not records:
        raise PostError("no sampling instant to read the settling error at")
    if any("settle" not in record for record in records):
        raise PostError(f"missing column {SOURCE}")
    worst = max(records, key=lambda record: abs(record["settle"]))
    return worst["settle"]


def bias_summary(records):
    """Lowest VCMI over the cycles of the records, in V, and how many of those cycles fired the boost."""
    if not records:
        raise PostError("no sampling instant to read VCMI at")
    if any("vcmi_low" not in record for record in records):
        raise PostError(f"missing column {VCMI} or {BOOST_GATE}")
    return min(record["vcmi_low"] for record in records), sum(record["boost"] for record in records)


def wake_time(table, records):
    """PD falling to the first VALID code within 1 LSB, in ns."""
    time = table["time"]
    half = float(np.max(table["v(clk)"])) / 2
    pd_falls = crossings(time, table["v(pd)"], half, falling=True)
    if len(pd_falls) == 0:
        raise PostError("PD never falls")
    valid_rises = crossings(time, table["v(valid)"], half, falling=False)
    for record in records:
        if record["valid"] and abs(record["code"] - record["expected"]) <= 1:
            rises = valid_rises[valid_rises <= record["read_ns"] * 1e-9]
            appeared = rises[-1] if len(rises) else record["read_ns"] * 1e-9 - READ_DELAY
            appeared = max(appeared, record["read_ns"] * 1e-9 - READ_DELAY)
            return (appeared - pd_falls[0]) * 1e9
    return None


def tap_error(table, records):
    """Worst deviation of the middle tap against VFB at the sampling instants, in V.

    The middle tap should sit at VREF and VFB at its source's value, so any difference
    between the two deviations is what a supply edge or a switching kick leaves behind.
    """
    time = table["time"]
    worst = 0.0
    for record in records:
        instant = record["sample_ns"] * 1e-9
        tap = np.interp(instant, time, table["v(xdut.t16)"])
        vfb_source = np.interp(instant, time, table["v(vfb_src)"])
        deviation = (tap - VREF) - (record["vfb"] - vfb_source)
        worst = max(worst, abs(deviation))
    return worst


def threshold(table, records):
    """Tap number and VFB threshold of the one comparator whose decision flips in the run."""
    time = table["time"]
    half = float(np.max(table["v(clk)"])) / 2
    columns = [name for name in table if name.startswith("v(xdut.d")]
    if not columns:
        raise PostError("no comparator decision saved")
    flips = []
    for name in columns:
        decisions = [int(np.interp(record["read_ns"] * 1e-9, time, table[name]) > half) for record in records]
        if len(set(decisions)) > 1:
            flips.append((name, decisions))
    if len(flips) != 1:
        raise PostError(f"{len(flips)} comparators change their decision, expected one")
    name, decisions = flips[0]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise PostError(f"{name} does not go from low to high as VFB rises")
    first_high = decisions.index(1)
    if any(decision == 0 for decision in decisions[first_high:]):
        raise PostError(f"{name} flips more than once")
    volts = 0.5 * (records[first_high - 1]["vfb"] + records[first_high]["vfb"])
    tap = int(name[len("v(xdut.d"):-1])
    return tap, volts


def sequencer_start(table):
    """Count and VALID of the sequencer at the first time point, as the deck's .ic set them."""
    missing = [name for name in POWERUP_COLUMNS if name not in table]
    if missing:
        raise PostError(f"missing columns {' '.join(missing)}")
    vdd = table["v(vdd)"][0]
    bits = [int(table[f"v(xdut.xlogic.count_{bit})"][0] > vdd / 2) for bit in range(4)]
    count = sum(bit << index for index, bit in enumerate(bits))
    return count, bool(table["v(valid)"][0] > vdd / 2)


def supply_at_valid(table):
    """VDD where VALID first rises, in V."""
    time = table["time"]
    rises = crossings(time, table["v(valid)"] / table["v(vdd)"], 0.5, falling=False)
    if len(rises) == 0:
        return None
    return float(np.interp(rises[0], time, table["v(vdd)"]))


def print_table(records, dropped=()):
    settle = bool(records) and all("settle" in record for record in records)
    bias = bool(records) and all("vcmi_low" in record for record in records)
    print(f"{'sample/ns':>10} {'VFB/V':>9} {'expected':>8} {'code':>5} {'valid':>5}"
          + (f" {'settle/mV':>9}" if settle else "")
          + (f" {'VCMI low/V':>10} {'boost':>5}" if bias else ""))
    for code in dropped:
        print(f"{'-':>10} {'-':>9} {'-':>8} {code['code']:5d} {int(code['valid']):5d}"
              + (f" {'-':>9}" if settle else "") + (f" {'-':>10} {'-':>5}" if bias else "")
              + f"  sampled before time zero, read at {code['read_ns']:.1f} ns, not judged")
    for record in records:
        flag = "" if record["code"] == record["expected"] else "  <- error"
        print(f"{record['sample_ns']:10.1f} {record['vfb']:9.5f} {record['expected']:8d} "
              f"{record['code']:5d} {int(record['valid']):5d}"
              + (f" {record['settle'] * 1e3:9.3f}" if settle else "")
              + (f" {record['vcmi_low']:10.4f} {'fired' if record['boost'] else '-':>5}" if bias else "")
              + flag)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["convert", "ripple", "wakeup", "powerup", "sweep", "threshold"])
    parser.add_argument("--start", choices=sorted(POWERUP_STARTS),
                        help="powerup: the sequencer state that the deck starts from")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", default="codes.txt")
    parser.add_argument("--table", action="store_true", help="print every judged code")
    parser.add_argument("--awake", action="store_true",
                        help="the deck starts awake from the operating point: check its start state")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("codes_post: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        table = read_table(Path(folder) / args.file)
        every = judge(table, valid_only=False)
        records = [record for record in every if record["valid"]]
        if args.bench == "threshold":
            tap, volts = threshold(table, every[THRESHOLD_SETTLE_SAMPLES:])
            print(f"tap = {tap}")
            print(f"threshold_error_mv = {(volts - (VRN + tap * LSB)) * 1e3:.3f}")
            return 0
        if args.bench == "sweep":
            # The sweep starts awake from the operating point, where VALID means nothing.
            records = every[SWEEP_SETTLE_SAMPLES:]
            if not records:
                raise PostError("no sample after the settling samples")
            missing = [name for name in SWEEP_COLUMNS if name not in table]
            if missing:
                raise PostError(f"missing columns {' '.join(missing)}")
            print(f"tap_vfb_error_mv = {tap_error(table, records) * 1e3:.3f}")
        if args.bench == "powerup":
            if args.start is None:
                raise PostError("powerup needs --start")
            start = sequencer_start(table)
            if start != POWERUP_STARTS[args.start]:
                raise PostError(f"the sequencer starts at count {start[0]}, VALID {int(start[1])}, "
                                f"not as --start {args.start} expects")
            supply = supply_at_valid(table)
            if supply is None:
                raise PostError("VALID never rises")
            print(f"vdd_at_valid_v = {supply:.3f}")
        dropped = []
        if args.awake:
            dropped = unsampled_codes(table)
            check_awake_start(table, dropped)
            print(f"i_bias_start_ua = {bias_current_at_start(table) * 1e6:.2f}")
        if args.table:
            print_table(every, dropped)
        errors = sum(record["code"] != record["expected"] for record in records)
        print(f"conversions = {len(records)}")
        print(f"code_errors = {errors}")
        if args.bench == "convert":
            print(f"settle_error_mv = {abs(settle_error(records)) * 1e3:.3f}")
            vcmi_low, boost_cycles = bias_summary(records)
            print(f"vcmi_low_v = {vcmi_low:.4f}")
            print(f"boost_cycles = {boost_cycles}")
        if args.bench == "wakeup":
            wake = wake_time(table, every)
            if wake is None:
                raise PostError("no VALID code within 1 LSB")
            print(f"t_wake_ns = {wake:.1f}")
    except PostError as error:
        print(f"codes_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
