import shutil
from pathlib import Path

import numpy as np
import pytest

import probe_post
from waveforms import PostError
from tables import printed_figures, write_table

VDD = 1.8
PERIOD = 40e-9
STEP = 0.1e-9


def run(count=12, supply_edge=None, jumps=(), tap_offsets=None, vbn=0.75):
    """A probe run sampled every 0.1 ns: P1E falls at 21 ns plus whole periods.

    tap_offsets maps (sample index, tap) to a tap movement in V that holds from just before
    that sampling instant until just after it.
    """
    time = np.arange(0, count * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    p1e = np.where((phase >= 6e-9) & (phase < 21e-9), VDD, 0.0)
    p1eb = VDD - np.where((phase >= 6e-9) & (phase < 20.8e-9), VDD, 0.0)
    vdd = np.full_like(time, VDD)
    if supply_edge is not None:
        vdd = np.where(time >= supply_edge, VDD + 0.1, VDD)
    vfb_src = np.full_like(time, 0.7225)
    for start, level in jumps:
        vfb_src = np.where(time >= start, level, vfb_src)
    vfb = vfb_src + 0.0
    table = {
        "time": time,
        "v(vdd)": vdd,
        "v(p1e)": p1e * vdd / VDD,
        "v(p1eb)": p1eb * vdd / VDD,
        "v(vfb)": vfb,
        "v(vfb_src)": vfb_src,
        "v(vcmi)": np.full_like(time, 1.05),
        "v(vcml)": np.full_like(time, 1.30),
        "v(vbn)": np.full_like(time, vbn),
    }
    for tap in probe_post.TAPS:
        table[f"v(t{tap})"] = vfb + 0.001 * tap
    for (index, tap), offset in (tap_offsets or {}).items():
        instant = 21e-9 + index * PERIOD
        near = (time > instant - 2e-9) & (time < instant + 1e-9)
        table[f"v(t{tap})"] = table[f"v(t{tap})"] + np.where(near, offset, 0.0)
    return table


def write(table, folder):
    return write_table(table, folder, "probe.txt")


def figures(capsys):
    return printed_figures(capsys)


def test_readings_at_each_sampling_instant():
    every = probe_post.readings(run(count=5))
    assert len(every) == 5
    assert every[0]["time"] == pytest.approx(20.7e-9, abs=0.15e-9)
    assert every[2]["taps"][16] == pytest.approx(0.016, abs=1e-9)


def test_ripple_deviation_has_size_and_sign(tmp_path, capsys):
    table = run(supply_edge=140e-9, tap_offsets={(5, 16): -0.0007})
    assert probe_post.main(["ripple", "--dir", str(write(table, tmp_path))]) == 0
    found = figures(capsys)
    assert found["tap_deviation_mv"] == pytest.approx(0.7, abs=0.01)
    pairs = probe_post.pairs_ripple(table, probe_post.readings(table))
    largest, (instant, tap) = probe_post.worst(pairs)
    assert largest == pytest.approx(-0.0007, abs=1e-8)
    assert tap == 16


def test_ripple_static_comes_before_the_edge():
    # A movement before the first edge changes the static value, and so every later deviation.
    table = run(supply_edge=150e-9, tap_offsets={(3, 1): 0.002})
    pairs = probe_post.pairs_ripple(table, probe_post.readings(table))
    largest, (_, tap) = probe_post.worst(pairs)
    assert largest == pytest.approx(-0.002, abs=1e-8)
    assert tap == 1


def test_worst_picks_the_larger_in_either_order():
    table = run(supply_edge=60e-9, tap_offsets={(4, 1): 0.0009, (7, 31): -0.0012})
    pairs = probe_post.pairs_ripple(table, probe_post.readings(table))
    assert probe_post.worst(pairs)[0] == pytest.approx(-0.0012, abs=1e-8)
    table = run(supply_edge=60e-9, tap_offsets={(4, 1): 0.0012, (7, 31): -0.0009})
    pairs = probe_post.pairs_ripple(table, probe_post.readings(table))
    assert probe_post.worst(pairs)[0] == pytest.approx(0.0012, abs=1e-8)


def test_jump_judges_each_level_against_its_last_sample(tmp_path, capsys):
    jumps = [(103e-9, 0.8775), (263e-9, 0.7225)]
    table = run(count=12, jumps=jumps, tap_offsets={(3, 16): 0.0015, (7, 31): -0.0004})
    pairs = probe_post.pairs_jump(table, probe_post.readings(table))
    # levels of samples 3-6 and 7-11, each less its last sample
    assert len(pairs) == 3 + 4
    assert probe_post.main(["jump", "--dir", str(write(table, tmp_path))]) == 0
    assert figures(capsys)["tap_deviation_mv"] == pytest.approx(1.5, abs=0.01)


def test_jump_without_a_jump_fails():
    table = run(count=6)
    with pytest.raises(PostError):
        probe_post.pairs_jump(table, probe_post.readings(table))


def test_ripple_without_an_edge_fails():
    table = run(count=6)
    with pytest.raises(PostError):
        probe_post.pairs_ripple(table, probe_post.readings(table))


def test_unbiased_start_fails(tmp_path):
    table = run(supply_edge=140e-9, vbn=0.05)
    assert probe_post.main(["ripple", "--dir", str(write(table, tmp_path))]) == 1


def test_missing_column_fails(tmp_path):
    table = run(supply_edge=140e-9)
    del table["v(t16)"]
    assert probe_post.main(["ripple", "--dir", str(write(table, tmp_path))]) == 1


def test_missing_file_fails(tmp_path):
    assert probe_post.main(["ripple", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    shutil.copy(Path(__file__).parent / "cases" / "probe_garbled.txt", tmp_path / "probe.txt")
    assert probe_post.main(["jump", "--dir", str(tmp_path)]) == 1


def test_no_sampling_instant_fails():
    table = run(supply_edge=140e-9)
    table["v(p1e)"] = np.zeros_like(table["time"])
    with pytest.raises(PostError):
        probe_post.readings(table)


def test_tap_motion_leaves_out_the_pin():
    # The pin 2 mV short of its source moves every tap against VFB, but no tap moved.
    table = run(supply_edge=150e-9)
    later = table["time"] > 170e-9
    table["v(vfb)"] = table["v(vfb)"] - np.where(later, 0.002, 0.0)
    pairs = probe_post.pairs_ripple(table, probe_post.readings(table))
    reading, static = pairs[-1]
    assert probe_post.deviation(reading, static)[16] == pytest.approx(0.002, abs=1e-9)
    assert probe_post.tap_motion(reading, static)[16] == pytest.approx(0.0, abs=1e-9)


def test_vcmi_excursion_is_read_at_the_sampling_instant(tmp_path, capsys):
    table = run(supply_edge=140e-9)
    instant = 21e-9 + 6 * PERIOD
    near = (table["time"] > instant - 2e-9) & (table["time"] < instant + 1e-9)
    table["v(vcmi)"] = table["v(vcmi)"] - np.where(near, 0.003, 0.0)
    assert probe_post.main(["ripple", "--dir", str(write(table, tmp_path))]) == 0
    found = figures(capsys)
    assert found["vcmi_deviation_mv"] == pytest.approx(3.0, abs=0.01)
    assert found["tap_deviation_mv"] == pytest.approx(0.0, abs=0.01)
