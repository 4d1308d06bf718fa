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
# Zero-volt meters between the supply and each block's supply pin; each reads the current drawn.
BLOCKS = {"clkgen": "i(vmeter_clkgen)", "bias": "i(vmeter_bias)", "array": "i(vmeter_array)",
          "logic": "i(vmeter_logic)"}
# The block meters must add up to the supply current within this share.
METER_TOLERANCE = 0.01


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
    if np.count_nonzero((edges > start) & (edges < stop)) < 2 * round(PD_WINDOW / PERIOD) - 1:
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


def active_window(table):
    """Ten clock periods from the first CLK rise once VALID is high, or from time zero if it starts high."""
    time = table["time"]
    half = float(np.max(table["v(vdd)"])) / 2
    if table["v(valid)"][0] > half:
        valid_from = time[0]
    else:
        rises = crossings(time, table["v(valid)"], half, falling=False)
        if len(rises) == 0:
            raise PostError("VALID never rises")
        valid_from = rises[0]
    clock_rises = crossings(time, table["v(clk)"], half, falling=False)
    clock_rises = clock_rises[clock_rises >= valid_from]
    if len(clock_rises) == 0:
        raise PostError("CLK never rises once VALID is high")
    return clock_rises[0], clock_rises[0] + ACTIVE_WINDOW


def active_power(table):
    time = table["time"]
    start, stop = active_window(table)
    supply = -window_mean(time, table[SUPPLY], start, stop)
    volts = window_mean(time, table["v(vdd)"], start, stop)
    return volts * supply


def block_currents(table):
    """Mean current of each block, the ladder and the whole supply over the active window, in A."""
    time = table["time"]
    start, stop = active_window(table)
    currents = {name: window_mean(time, table[column], start, stop) for name, column in BLOCKS.items()}
    # The ladder current flows in at VRP and out at VRN, less the charge that the taps give the array.
    currents["vrp"] = -window_mean(time, table["i(vvrp)"], start, stop)
    currents["vrn"] = window_mean(time, table["i(vvrn)"], start, stop)
    supply = -window_mean(time, table[SUPPLY], start, stop)
    metered = sum(currents[name] for name in BLOCKS)
    if abs(metered - supply) > METER_TOLERANCE * abs(supply):
        raise PostError(f"the block meters add up to {metered * 1e6:.2f} uA, "
                        f"but the supply delivers {supply * 1e6:.2f} uA")
    currents["vdd"] = supply
    return currents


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
        required += ["v(valid)"] + list(BLOCKS.values())
    try:
        table = waveforms.read_table(Path(folder) / args.file, required)
        if args.bench == "pd":
            running, stopped = power_down(table)
            print(f"i_pd_ua = {running * 1e6:.4f}")
            print(f"i_pd_clk_stopped_ua = {stopped * 1e6:.4f}")
            rises = crossings(table["time"], table["v(pd)"], float(np.max(table["v(vdd)"])) / 2, False)
            print(f"sr_min_difference_v = {sr_latch_difference(table, rises[0] + PD_SETTLE):.4f}")
        else:
            # A start-up that acts only on a PD edge can leave the operating point without current.
            print(f"i_bias_start_ua = {table[BLOCKS['bias']][0] * 1e6:.2f}")
            print(f"p_active_mw = {active_power(table) * 1e3:.4f}")
            for name, current in block_currents(table).items():
                print(f"i_{name}_ua = {current * 1e6:.2f}")
    except PostError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
