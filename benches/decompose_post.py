#!/usr/bin/env python3
"""Split the error of comparators 16 and 17 around VFB at each sampling instant."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import waveforms
from waveforms import PostError, crossings, sampling_instants

PAIR = (16, 17)
IDEAL_TAP = {16: 0.800, 17: 0.805}
PLATES = [f"v(xarray.xcmp{tap}.{plate})" for tap in PAIR for plate in ("inp", "inm")]
REQUIRED = (["time", "v(vdd)", "v(p1e)", "v(p1eb)", "v(lat)", "v(vfb)", "v(vfb_src)", "v(vcmi)"]
            + [f"v(t{tap})" for tap in PAIR] + PLATES)

# The release of P1E kicks the pin before P1EB passes a tenth of the supply, so the pin, the
# taps and VCMI are read this long ahead of that crossing.
PIN_LEAD = 0.6e-9

# The top plates are read this long before LAT passes a tenth of the supply, after P2 has settled.
LAT_START = 0.1
LAT_LEAD = 0.1e-9

# A supply edge is where VDD crosses the middle of its swing, which must exceed this.
SUPPLY_SWING = 0.02

# The first two cycles after the operating point are still settling, so they are printed but
# belong to no class.
SETTLE = 80e-9

# An edge whose middle comes before the sampling instant plus this belongs to that cycle, since
# it crosses the release. A later edge falls in P2, where the tap and the pin move both plates alike.
RELEASE = 2e-9


def read_table(path):
    return waveforms.read_table(path, REQUIRED)


def supply_edges(time, vdd):
    """Times of the supply's rising and falling edges."""
    low, high = float(np.min(vdd)), float(np.max(vdd))
    if high - low < SUPPLY_SWING:
        raise PostError(f"the supply moves by {(high - low) * 1e3:.1f} mV only")
    middle = (low + high) / 2
    rising = crossings(time, vdd, middle, falling=False)
    falling = crossings(time, vdd, middle, falling=True)
    edges = [(float(edge), "rise") for edge in rising] + [(float(edge), "fall") for edge in falling]
    return sorted(edges)


def readings(table):
    """Pin, VCMI, taps and the split of the comparators' error, one reading per sampling instant."""
    time = table["time"]
    vdd = table["v(vdd)"]
    if np.min(vdd) < 1.0:
        raise PostError(f"VDD falls to {np.min(vdd):.3f} V")
    instants = sampling_instants(time, vdd, table["v(p1e)"], table["v(p1eb)"], PIN_LEAD)
    strobes = crossings(time, table["v(lat)"] / vdd, LAT_START, falling=False)
    result = []
    for number, instant in enumerate(instants):
        following = instants[number + 1] if number + 1 < len(instants) else time[-1]
        strobe = strobes[(strobes > instant) & (strobes < following)]
        if len(strobe) == 0:
            if number + 1 == len(instants):
                break
            raise PostError(f"LAT does not rise after the sampling instant at {instant * 1e9:.1f} ns")
        decision = strobe[0] - LAT_LEAD

        def at(name, when=instant):
            return float(np.interp(when, time, table[name]))

        taps = {tap: at(f"v(t{tap})") for tap in PAIR}
        plates = {tap: at(f"v(xarray.xcmp{tap}.inp)", decision) - at(f"v(xarray.xcmp{tap}.inm)", decision)
                  for tap in PAIR}
        low, high = PAIR
        half_difference = (plates[high] - plates[low]) / 2
        if half_difference <= 0:
            raise PostError(f"comparator {high} reads below comparator {low} at {instant * 1e9:.1f} ns")
        half_spacing = (taps[high] - taps[low]) / 2
        vfb = at("v(vfb)")
        vfb_src = at("v(vfb_src)")
        centre = (IDEAL_TAP[low] + IDEAL_TAP[high]) / 2 - vfb_src
        shared = (plates[low] + plates[high]) / 2 / half_difference * half_spacing - centre

        # take out the taps' mean error and the pin's, which leaves VCMI, the release and the
        # comparators' common offset
        tap_error = sum(taps[tap] - IDEAL_TAP[tap] for tap in PAIR) / len(PAIR)
        own = shared - tap_error + (vfb - vfb_src)

        result.append({
            "time": instant,
            "decision": float(decision),
            "vdd": at("v(vdd)"),
            "vfb": vfb,
            "vfb_src": vfb_src,
            "vcmi": at("v(vcmi)"),
            "taps": taps,
            "plates": plates,
            "half_difference": half_difference,
            "shared": shared,
            "own": own,
        })
    if not result:
        raise PostError("no sampling instant with a decision after it")
    return result


def classify(every, edges):
    """Mark each reading quiet, before the first supply edge, or after the latest rise or fall."""
    for reading in every:
        earlier = [edge for edge in edges if edge[0] < reading["time"] + RELEASE]
        if earlier:
            reading["edge"] = earlier[-1][1]
            reading["since_edge"] = reading["time"] - earlier[-1][0]
        else:
            reading["edge"] = "quiet" if reading["time"] >= SETTLE else "start"
            reading["since_edge"] = None
    return every


def worst(every, key="shared"):
    """The reading whose value is largest in size, with its sign kept."""
    if not every:
        return None
    return max(every, key=lambda reading: abs(reading[key]))


def statics(every):
    """The last quiet reading, which the deviations are taken against."""
    quiet = [reading for reading in every if reading["edge"] == "quiet"]
    if not quiet:
        raise PostError("no quiet sampling instant between the settling cycles and the first supply edge")
    return quiet[-1]


def print_table(every, static):
    print("  time_ns  vdd_v   pin_mv   vcmi_v   vcmi_dev_mv" + "".join(f"  t{tap}_mv  t{tap}_dev_mv" for tap in PAIR)
          + "  shared_mv  own_mv  half_diff_mv  edge  since_ns")
    for reading in every:
        line = (f"  {reading['time'] * 1e9:7.1f}  {reading['vdd']:.4f}"
                f"  {(reading['vfb'] - reading['vfb_src']) * 1e3:7.3f}  {reading['vcmi']:.5f}"
                f"  {(reading['vcmi'] - static['vcmi']) * 1e3:11.3f}")
        for tap in PAIR:
            line += (f"  {(reading['taps'][tap] - IDEAL_TAP[tap]) * 1e3:7.3f}"
                     f"  {(reading['taps'][tap] - static['taps'][tap]) * 1e3:11.3f}")
        since = "" if reading["since_edge"] is None else f"{reading['since_edge'] * 1e9:8.1f}"
        line += (f"  {reading['shared'] * 1e3:9.3f}  {reading['own'] * 1e3:6.3f}"
                 f"  {reading['half_difference'] * 1e3:12.3f}  {reading['edge']:>5}  {since}")
        print(line)


def summary(every, edges, static):
    """Figures of the run, by name."""
    found = {}
    for kind in ("quiet", "rise", "fall"):
        chosen = worst([reading for reading in every if reading["edge"] == kind])
        if chosen is None:
            raise PostError(f"no sampling instant in the class '{kind}'")
        found[f"shared_{kind}_mv"] = (chosen["shared"] * 1e3, chosen["time"])
        chosen = worst([reading for reading in every if reading["edge"] == kind], key="own")
        found[f"own_{kind}_mv"] = (chosen["own"] * 1e3, chosen["time"])
    for kind in ("rise", "fall"):
        first = [reading for reading in every if reading["edge"] == kind][0]
        found[f"shared_first_{kind}_mv"] = (first["shared"] * 1e3, first["time"])
    later = [reading for reading in every if reading["edge"] in ("rise", "fall")]
    for tap in PAIR:
        chosen = max(later, key=lambda reading: abs(reading["taps"][tap] - static["taps"][tap]))
        found[f"t{tap}_deviation_mv"] = ((chosen["taps"][tap] - static["taps"][tap]) * 1e3, chosen["time"])
    chosen = max(later, key=lambda reading: abs(reading["vcmi"] - static["vcmi"]))
    found["vcmi_excursion_mv"] = ((chosen["vcmi"] - static["vcmi"]) * 1e3, chosen["time"])
    chosen = max(every, key=lambda reading: abs(reading["vfb"] - reading["vfb_src"]))
    found["pin_error_mv"] = ((chosen["vfb"] - chosen["vfb_src"]) * 1e3, chosen["time"])
    first_edge = edges[0][0]
    sampled = [reading["time"] for reading in every if reading["time"] <= first_edge]
    found["edge_phase_ns"] = ((first_edge - sampled[-1]) * 1e9, first_edge)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--brief", action="store_true", help="one line: the first supply edge and the worst shared errors")
    args = parser.parse_args(argv)
    try:
        table = read_table(Path(args.dir) / "decompose.txt")
        edges = supply_edges(table["time"], table["v(vdd)"])
        every = classify(readings(table), edges)
        static = statics(every)
        found = summary(every, edges, static)
        if args.brief:
            print(f"edge at {edges[0][0] * 1e9:6.1f} ns, {found['edge_phase_ns'][0]:4.1f} ns after a sampling instant:"
                  f"  shared quiet {found['shared_quiet_mv'][0]:7.3f} mV  after rise {found['shared_rise_mv'][0]:7.3f} mV"
                  f"  after fall {found['shared_fall_mv'][0]:7.3f} mV"
                  f"  first after rise {found['shared_first_rise_mv'][0]:7.3f} mV"
                  f"  first after fall {found['shared_first_fall_mv'][0]:7.3f} mV")
            return 0
        print(f"reading {len(every)} sampling instants, {len(edges)} supply edges, "
              f"deviations against the sampling instant at {static['time'] * 1e9:.1f} ns")
        print_table(every, static)
        print(f"worst shared error: quiet {found['shared_quiet_mv'][0]:.3f} mV at {found['shared_quiet_mv'][1] * 1e9:.1f} ns, "
              f"after rising edges {found['shared_rise_mv'][0]:.3f} mV at {found['shared_rise_mv'][1] * 1e9:.1f} ns, "
              f"after falling edges {found['shared_fall_mv'][0]:.3f} mV at {found['shared_fall_mv'][1] * 1e9:.1f} ns")
        for name, (value, _) in found.items():
            print(f"{name} = {value:.3f}")
        print(f"half_difference_mv = {static['half_difference'] * 1e3:.3f}")
    except PostError as error:
        print(f"decompose_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
