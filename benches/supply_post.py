#!/usr/bin/env python3
"""Power-down current and active power from a whole-circuit run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import waveforms
from waveforms import PostError, crossings, window_mean

PERIOD = 40e-9
PD_SETTLE = 200e-9
PD_WINDOW = 8 * PERIOD
ACTIVE_WINDOW = 10 * PERIOD
SUPPLY = "i(vsupply)"
WINDOW_ENDS = ["i(vvrp)", "i(vvrn)"]


def drawn_current(table, start, stop):
    """Mean current drawn from VDD plus the larger of the window-end currents, in A.

    The window ends are not summed with their signs, because a ladder left on in power-down
    carries a current that VRP delivers and VRN absorbs, which a signed sum would cancel.
    """
    time = table["time"]
    supply = -window_mean(time, table[SUPPLY], start, stop)
    ends = max(abs(window_mean(time, table[name], start, stop)) for name in WINDOW_ENDS)
    return supply + ends


def clock_edges(table, half):
    time = table["time"]
    return np.sort(np.concatenate((crossings(time, table["v(clk)"], half, True),
                                   crossings(time, table["v(clk)"], half, False))))


def power_down(table):
    time = table["time"]
    half = float(np.max(table["v(vdd)"])) / 2
    rises = crossings(time, table["v(pd)"], half, falling=False)
    if len(rises) == 0:
        raise PostError("PD never rises")
    start = rises[0] + PD_SETTLE
    stop = start + PD_WINDOW
    edges = clock_edges(table, half)
    if np.count_nonzero((edges > start) & (edges < stop)) < 2 * 8 - 1:
        raise PostError("CLK is not running through the power-down window")
    running = drawn_current(table, start, stop)

    last_edge = edges[-1] if len(edges) else time[0]
    stopped_start = max(last_edge + PERIOD, stop)
    stopped = drawn_current(table, stopped_start, stopped_start + PD_WINDOW)
    return running, stopped


def sr_latch_difference(table, instant):
    """Smallest difference between the two outputs of any comparator's SR latch, in V."""
    time = table["time"]
    differences = []
    for tap in range(1, 32):
        names = (f"v(xdut.d{tap})", f"v(xdut.xarray.xcmp{tap}.db)")
        if not all(name in table for name in names):
            raise PostError(f"SR latch outputs of comparator {tap} were not saved")
        levels = [np.interp(instant, time, table[name]) for name in names]
        differences.append(abs(levels[0] - levels[1]))
    return min(differences)


def active_power(table):
    time = table["time"]
    half = float(np.max(table["v(vdd)"])) / 2
    rises = crossings(time, table["v(valid)"], half, falling=False)
    if len(rises) == 0:
        raise PostError("VALID never rises")
    start = rises[0]
    stop = start + ACTIVE_WINDOW
    supply = -window_mean(time, table[SUPPLY], start, stop)
    volts = window_mean(time, table["v(vdd)"], start, stop)
    return volts * supply


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["pd", "power"])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", default="supply.txt")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("supply_post: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    required = ["time", "v(vdd)", "v(clk)", "v(pd)", SUPPLY] + WINDOW_ENDS
    if args.bench == "power":
        required.append("v(valid)")
    try:
        table = waveforms.read_table(Path(folder) / args.file, required)
        if args.bench == "pd":
            running, stopped = power_down(table)
            print(f"i_pd_ua = {running * 1e6:.4f}")
            print(f"i_pd_clk_stopped_ua = {stopped * 1e6:.4f}")
            rises = crossings(table["time"], table["v(pd)"], float(np.max(table["v(vdd)"])) / 2, False)
            print(f"sr_min_difference_v = {sr_latch_difference(table, rises[0] + PD_SETTLE):.4f}")
        else:
            print(f"p_active_mw = {active_power(table) * 1e3:.4f}")
    except PostError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
