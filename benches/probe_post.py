#!/usr/bin/env python3
"""Read the taps against VFB at each sampling instant of a tap probe."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import waveforms
from waveforms import PostError, sampling_instants

TAPS = [1, 16, 31]
REQUIRED = (["time", "v(vdd)", "v(p1e)", "v(p1eb)", "v(vfb)", "v(vfb_src)", "v(vcmi)", "v(vcml)", "v(vbn)"]
            + [f"v(t{tap})" for tap in TAPS])

# The sampling edge starts where P1EB passes this share of the supply. Everything is read
# this long ahead of that crossing, before the top-plate switches open.
EDGE_START = 0.1
EDGE_LEAD = 0.1e-9
EDGE_WINDOW = 3e-9

# A supply move or a VFB source move larger than these marks a disturbance.
SUPPLY_STEP = 0.02
SOURCE_STEP = 0.01

# The bias must be running at time zero, or the probe measures an unbiased array.
VBN_RUNNING = 0.3


def read_table(path):
    return waveforms.read_table(path, REQUIRED)


def readings(table):
    """One reading per sampling instant: VCMI, VCML, VFB and each tap less VFB."""
    time = table["time"]
    vdd = table["v(vdd)"]
    if np.min(vdd) < 1.0:
        raise PostError(f"VDD falls to {np.min(vdd):.3f} V")
    result = []
    for instant in sampling_instants(time, vdd, table["v(p1e)"], table["v(p1eb)"], EDGE_LEAD,
                                     start=EDGE_START, window=EDGE_WINDOW):
        def at(name):
            return float(np.interp(instant, time, table[name]))

        vfb = at("v(vfb)")
        result.append({
            "time": instant,
            "vcmi": at("v(vcmi)"),
            "vcml": at("v(vcml)"),
            "vfb": vfb,
            "vfb_src": at("v(vfb_src)"),
            "taps": {tap: at(f"v(t{tap})") - vfb for tap in TAPS},
        })
    return result


def first_move(time, values, step):
    moved = np.nonzero(np.abs(values - values[0]) > step)[0]
    if len(moved) == 0:
        return None
    return float(time[moved[0]])


def source_jumps(time, values, step):
    """Times where the VFB source leaves one level for another."""
    jumps = []
    level = values[0]
    index = 0
    while index < len(values):
        if abs(values[index] - level) > step:
            jumps.append(float(time[index]))
            settle = np.nonzero(time > time[index] + 5e-9)[0]
            if len(settle) == 0:
                break
            index = settle[0]
            level = values[index]
        index += 1
    return jumps


def pairs_ripple(table, every):
    """Each reading after the first supply edge, against the last reading before it."""
    edge = first_move(table["time"], table["v(vdd)"], SUPPLY_STEP)
    if edge is None:
        raise PostError("the supply never moves")
    before = [reading for reading in every if reading["time"] < edge]
    after = [reading for reading in every if reading["time"] >= edge]
    if not before or not after:
        raise PostError("no sampling instant on one side of the first supply edge")
    return [(reading, before[-1]) for reading in after]


def pairs_jump(table, every):
    """Each reading after a VFB jump, against the last reading of the same level."""
    jumps = source_jumps(table["time"], table["v(vfb_src)"], SOURCE_STEP)
    if not jumps:
        raise PostError("VFB never jumps")
    bounds = jumps + [table["time"][-1] + 1.0]
    pairs = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        level = [reading for reading in every if start <= reading["time"] < stop]
        if len(level) < 2:
            raise PostError(f"fewer than two sampling instants after the jump at {start * 1e9:.1f} ns")
        pairs += [(reading, level[-1]) for reading in level[:-1]]
    return pairs


def deviation(reading, static):
    return {tap: reading["taps"][tap] - static["taps"][tap] for tap in TAPS}


def tap_motion(reading, static):
    """Deviation of each tap against the VFB source, which leaves out the pin's own settling."""
    pin = (reading["vfb"] - reading["vfb_src"]) - (static["vfb"] - static["vfb_src"])
    return {tap: value + pin for tap, value in deviation(reading, static).items()}


def worst(pairs):
    """Largest deviation of any probed tap against VFB, in V, and where it was."""
    largest, where = 0.0, None
    for reading, static in pairs:
        for tap, value in deviation(reading, static).items():
            if abs(value) > abs(largest) or where is None:
                largest, where = value, (reading["time"], tap)
    return largest, where


def print_readings(pairs):
    print("  time_ns  vcmi_v    vcml_v    vfb_err_mv" + "".join(f"  t{tap}_mv  dev{tap}_mv" for tap in TAPS))
    for reading, static in pairs:
        line = (f"  {reading['time'] * 1e9:7.1f}  {reading['vcmi']:.5f}  {reading['vcml']:.5f}"
                f"  {(reading['vfb'] - reading['vfb_src']) * 1e3:9.3f}")
        for tap, value in deviation(reading, static).items():
            line += f"  {reading['taps'][tap] * 1e3:7.3f}  {value * 1e3:8.3f}"
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("probe", choices=["ripple", "jump"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        table = read_table(Path(args.dir) / "probe.txt")
        vbn = float(table["v(vbn)"][0])
        print(f"vbn_start_v = {vbn:.4f}")
        if vbn < VBN_RUNNING:
            raise PostError(f"VBN is {vbn:.3f} V at time zero: the bias is not running")
        every = readings(table)
        pairs = pairs_ripple(table, every) if args.probe == "ripple" else pairs_jump(table, every)
        print(f"reading {len(every)} sampling instants, {len(pairs)} judged against their static values")
        statics = []
        for _, static in pairs:
            if not statics or statics[-1] is not static:
                statics.append(static)
        for static in statics:
            taps = "  ".join(f"t{tap} {static['taps'][tap] * 1e3:.3f} mV" for tap in TAPS)
            print(f"static at {static['time'] * 1e9:.1f} ns: VCMI {static['vcmi']:.5f} V  {taps}")
        print_readings(pairs)
        largest, (instant, tap) = worst(pairs)
        print(f"worst at {instant * 1e9:.1f} ns on tap {tap}")
        moved = max(abs(value) for reading, static in pairs for value in tap_motion(reading, static).values())
        swing = max(abs(reading["vcmi"] - static["vcmi"]) for reading, static in pairs)
        settle = max(abs(reading["vfb"] - reading["vfb_src"]) for reading, _ in pairs)
        print(f"tap_deviation_mv = {abs(largest) * 1e3:.3f}")
        print(f"tap_motion_mv = {moved * 1e3:.3f}")
        print(f"vcmi_deviation_mv = {swing * 1e3:.3f}")
        print(f"vfb_settle_mv = {settle * 1e3:.3f}")
        print(f"vcmi_static_v = {statics[0]['vcmi']:.4f}")
        print(f"vcml_static_v = {statics[0]['vcml']:.4f}")
    except PostError as error:
        print(f"probe_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
