#!/usr/bin/env python3
"""Read the shared threshold error of two comparators either side of VFB."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import waveforms
from probe_post import EDGE_START, VBN_RUNNING
from waveforms import PostError, crossings

VRN = 0.72
LSB = 0.005
REQUIRED = ["time", "v(vdd)", "v(vbn)", "v(vfb)", "v(vcmi)", "v(p1eb)", "v(lat)"]
TAP_COLUMN = re.compile(r"v\(t(\d+)\)$")

# The release of P1E kicks the pin for about a nanosecond from the first movement of P1EB,
# so the pin and the taps are read this long ahead of that movement.
EDGE_LEAD = 0.6e-9
EDGE_WINDOW = 3e-9

# The top plates are read this long before LAT starts to rise, after P2 has settled.
LATCH_LEAD = 0.2e-9

# The ladder's slowest mode is 60 to 70 ns, and the comparators start loading the taps at
# the first P1E fall. Sampling instants before this time are not read.
SETTLED = 170e-9
MIN_CYCLES = 3


def pair(table):
    """The two adjacent taps whose columns the deck wrote."""
    taps = sorted(int(match.group(1)) for match in map(TAP_COLUMN.match, table) if match)
    if len(taps) != 2 or taps[1] != taps[0] + 1:
        raise PostError(f"expected two adjacent taps, found {taps}")
    missing = [f"v(xarray.xcmp{tap}.{plate})" for tap in taps for plate in ("inp", "inm")
               if f"v(xarray.xcmp{tap}.{plate})" not in table]
    if missing:
        raise PostError(f"missing columns {' '.join(missing)}")
    return taps


def ideal(tap):
    return VRN + LSB * tap


def readings(table, taps):
    """One reading per settled cycle: pin and taps at the sampling instant, gain and error."""
    time = table["time"]
    vdd = table["v(vdd)"]
    if np.min(vdd) < 1.0:
        raise PostError(f"VDD falls to {np.min(vdd):.3f} V")
    starts = crossings(time, table["v(p1eb)"] / vdd, EDGE_START, falling=False)
    latches = crossings(time, table["v(lat)"] / vdd, EDGE_START, falling=False)
    low, high = taps
    result = []
    for start in starts[starts > SETTLED]:
        later = latches[latches > start + EDGE_WINDOW]
        if len(later) == 0:
            continue
        latch = later[0]
        if np.any((starts > start) & (starts < latch)):
            raise PostError(f"no LAT rise between the sampling instant at {start * 1e9:.1f} ns and the next")
        instant = start - EDGE_LEAD
        read = latch - LATCH_LEAD

        def at(name, moment):
            return float(np.interp(moment, time, table[name]))

        pin = at("v(vfb)", instant)
        level = {tap: at(f"v(t{tap})", instant) for tap in taps}
        plates = {tap: at(f"v(xarray.xcmp{tap}.inp)", read) - at(f"v(xarray.xcmp{tap}.inm)", read)
                  for tap in taps}
        gain = (plates[high] - plates[low]) / (level[high] - level[low])
        if not 0 < gain <= 1:
            raise PostError(f"capacitive gain {gain:.3f} at {start * 1e9:.1f} ns is outside 0 to 1")
        error = plates[low] / gain - (level[low] - pin)
        result.append({
            "time": instant,
            "vfb": pin,
            "vcmi": at("v(vcmi)", instant),
            "taps": level,
            "gain": gain,
            "error": error,
        })
    if len(result) < MIN_CYCLES:
        raise PostError(f"{len(result)} settled cycles after {SETTLED * 1e9:.0f} ns, {MIN_CYCLES} needed")
    return result


def tap_errors(taps, cycles):
    """Each tap at the sampling instant, averaged over the cycles read, less its ideal voltage."""
    return {tap: float(np.mean([cycle["taps"][tap] for cycle in cycles])) - ideal(tap) for tap in taps}


def largest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def print_readings(taps, cycles):
    header = "  time_ns  vfb_v     vcmi_v  " + "".join(f"  t{tap}_mv " for tap in taps) + "  gain    error_mv"
    print(header)
    for cycle in cycles:
        line = f"  {cycle['time'] * 1e9:7.1f}  {cycle['vfb']:.6f}  {cycle['vcmi']:.5f}"
        for tap in taps:
            line += f"  {(cycle['taps'][tap] - ideal(tap)) * 1e3:7.3f}"
        line += f"  {cycle['gain']:.4f}  {cycle['error'] * 1e3:8.3f}"
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        table = waveforms.read_table(Path(args.dir) / "threshold.txt", REQUIRED)
        vbn = float(table["v(vbn)"][0])
        print(f"vbn_start_v = {vbn:.4f}")
        if vbn < VBN_RUNNING:
            raise PostError(f"VBN is {vbn:.3f} V at time zero: the bias is not running")
        taps = pair(table)
        print(f"reading comparators {taps[0]} and {taps[1]}")
        cycles = readings(table, taps)
        print(f"reading {len(cycles)} cycles from {cycles[0]['time'] * 1e9:.1f} ns; taps less their ideal voltage")
        print_readings(taps, cycles)
        statics = tap_errors(taps, cycles)
        for tap, value in statics.items():
            print(f"tap {tap} less {ideal(tap):.3f} V, mean of the cycles read: {value * 1e3:.3f} mV")
        worst = largest([cycle["error"] for cycle in cycles])
        print(f"threshold less its tap, worst cycle: {worst * 1e3:.3f} mV")
        print(f"threshold_offset_mv = {abs(worst) * 1e3:.3f}")
        print(f"tap_error_mv = {abs(largest(list(statics.values()))) * 1e3:.3f}")
    except PostError as error:
        print(f"threshold_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
