import shutil
from pathlib import Path

import numpy as np
import pytest

import decompose_post
from waveforms import PostError
from tables import printed_figures, write_table

VDD = 1.7
PERIOD = 40e-9
STEP = 0.1e-9
GAIN = 0.87
VFB = 0.8025
VCMI = 1.06

# P1EB passes a tenth of the supply 20.71 ns into each period, so the pin is read at 20.11 ns.
INSTANT = 20.11e-9
# LAT passes a tenth of the supply 34.01 ns into each period, so the plates are read at 33.91 ns.
DECISION = 33.91e-9


def run(count=12, shared=None, edges=((140e-9, 0.1), (300e-9, -0.1)), taps=None, pin=None, vcmi=None):
    """A decomposition run sampled every 0.1 ns, P1E falling 21 ns into each period.

    shared maps a period to the shared error in V, taps maps (period, tap) to a tap deviation
    in V, pin and vcmi map a period to the pin error and VCMI move in V. Each holds from 2 ns
    before the sampling instant until the decision, and only there.
    """
    # phase in whole steps, so that every edge falls on the same sample of each period
    steps = np.arange(round(count * PERIOD / STEP))
    time = steps * STEP
    phase = np.mod(steps, round(PERIOD / STEP)) * STEP + STEP / 2
    period = steps // round(PERIOD / STEP)
    vdd = np.full_like(time, VDD)
    for start, step in edges:
        vdd = vdd + np.where(time >= start, step, 0.0)
    p1e = np.where((phase >= 6e-9) & (phase < 21e-9), 1.0, 0.0)
    p1eb = 1.0 - np.where((phase >= 6e-9) & (phase < 20.8e-9), 1.0, 0.0)
    lat = np.where((phase >= 34.1e-9) & (phase < 39e-9), 1.0, 0.0)
    held = (phase > INSTANT - 2e-9) & (phase < 34.1e-9)

    def per_period(values):
        return np.array([values.get(index, 0.0) for index in period])

    sampled = VFB + np.where(held, per_period(pin or {}), 0.0)
    # the release kick, which starts after the pin has been read
    vfb = sampled + np.where((phase > INSTANT + 0.3e-9) & (phase < 22e-9), 0.03, 0.0)
    tap_values = {}
    for tap in decompose_post.PAIR:
        moved = per_period({index: value for (index, which), value in (taps or {}).items() if which == tap})
        tap_values[tap] = decompose_post.IDEAL_TAP[tap] + np.where(held, moved, 0.0)

    # each top-plate differential, the gain times the tap less the sampled pin and the shared error
    error = np.where(held, per_period(shared or {}), 0.0)
    in_p2 = (phase > 22e-9) & (phase < 34.1e-9)
    table = {
        "time": time,
        "v(vdd)": vdd,
        "v(p1e)": p1e * vdd,
        "v(p1eb)": p1eb * vdd,
        "v(lat)": lat * vdd,
        "v(vfb)": vfb,
        "v(vfb_src)": np.full_like(time, VFB),
        "v(vcmi)": VCMI + np.where(held, per_period(vcmi or {}), 0.0),
    }
    for tap in decompose_post.PAIR:
        table[f"v(t{tap})"] = tap_values[tap]
    for tap in decompose_post.PAIR:
        differential = GAIN * (tap_values[tap] - sampled + error)
        table[f"v(xarray.xcmp{tap}.inp)"] = VCMI + np.where(in_p2, differential, 0.0)
        table[f"v(xarray.xcmp{tap}.inm)"] = np.full_like(time, VCMI)
    return table


def write(table, folder):
    return write_table(table, folder, "decompose.txt")


def figures(capsys):
    return printed_figures(capsys)


def test_reads_the_pin_before_the_release_and_the_plates_before_lat():
    every = decompose_post.readings(run(count=5, pin={2: -0.0004}))
    assert len(every) == 5
    assert every[0]["time"] == pytest.approx(INSTANT, abs=0.02e-9)
    assert every[0]["decision"] == pytest.approx(DECISION, abs=0.02e-9)
    assert every[2]["vfb"] - every[2]["vfb_src"] == pytest.approx(-0.0004, abs=1e-9)
    assert every[3]["vfb"] - every[3]["vfb_src"] == pytest.approx(0.0, abs=1e-9)


def test_shared_error_and_half_difference_have_size_and_sign():
    every = decompose_post.readings(run(count=5, shared={1: -0.0012, 3: 0.0007}))
    assert every[1]["shared"] == pytest.approx(-0.0012, abs=1e-7)
    assert every[3]["shared"] == pytest.approx(0.0007, abs=1e-7)
    assert every[2]["shared"] == pytest.approx(0.0, abs=1e-7)
    # gain times half the tap spacing, at the top plates
    assert every[0]["half_difference"] == pytest.approx(GAIN * 0.0025, abs=1e-8)


def test_tap_and_pin_errors_are_shared():
    # both taps 1 mV low in period 1, the pin 0.4 mV high in period 2
    every = decompose_post.readings(run(count=4, taps={(1, 16): -0.001, (1, 17): -0.001}, pin={2: 0.0004}))
    assert every[1]["shared"] == pytest.approx(-0.001, abs=1e-7)
    assert every[1]["taps"][16] == pytest.approx(0.799, abs=1e-9)
    assert every[2]["shared"] == pytest.approx(-0.0004, abs=1e-7)
    assert every[1]["half_difference"] == pytest.approx(GAIN * 0.0025, abs=1e-8)


def test_own_error_leaves_out_the_taps_and_the_pin():
    # period 1: taps 1 mV low and the pin 0.4 mV high, with 0.3 mV of the comparators' own on top
    every = decompose_post.readings(run(count=4, shared={1: 0.0003}, taps={(1, 16): -0.001, (1, 17): -0.001},
                                        pin={1: 0.0004}))
    assert every[1]["shared"] == pytest.approx(-0.0011, abs=1e-7)
    assert every[1]["own"] == pytest.approx(0.0003, abs=1e-7)
    assert every[2]["own"] == pytest.approx(0.0, abs=1e-7)


def test_gain_comes_from_the_tap_spacing_at_the_instant():
    # tap 17 1 mV high: comparator 17 alone moves, so the pair shares half of it
    every = decompose_post.readings(run(count=4, taps={(2, 17): 0.001}))
    assert every[2]["shared"] == pytest.approx(0.0005, abs=1e-7)
    assert every[2]["half_difference"] == pytest.approx(GAIN * 0.003, abs=1e-8)


def test_cycles_are_told_apart_by_the_latest_edge():
    table = run(count=12)
    every = decompose_post.classify(decompose_post.readings(table),
                                    decompose_post.supply_edges(table["time"], table["v(vdd)"]))
    kinds = [reading["edge"] for reading in every]
    assert kinds == ["start"] * 2 + ["quiet"] + ["rise"] * 4 + ["fall"] * 5
    assert every[3]["since_edge"] == pytest.approx(0.16e-9, abs=0.06e-9)
    assert every[8]["since_edge"] == pytest.approx(40.16e-9, abs=0.06e-9)


def test_edge_in_p2_belongs_to_the_next_cycle():
    table = run(count=10, edges=((150e-9, 0.1), (310e-9, -0.1)))
    every = decompose_post.classify(decompose_post.readings(table),
                                    decompose_post.supply_edges(table["time"], table["v(vdd)"]))
    assert [reading["edge"] for reading in every] == ["start"] * 2 + ["quiet"] * 2 + ["rise"] * 4 + ["fall"] * 2
    assert every[4]["since_edge"] == pytest.approx(30.16e-9, abs=0.06e-9)
    found = decompose_post.summary(every, decompose_post.supply_edges(table["time"], table["v(vdd)"]),
                                   decompose_post.statics(every))
    assert found["edge_phase_ns"][0] == pytest.approx(9.84, abs=0.06)


def test_edge_across_the_release_belongs_to_its_cycle():
    # the edge's middle 0.84 ns after the sampling instant, while P1E falls
    table = run(count=10, edges=((141e-9, 0.1), (301e-9, -0.1)))
    every = decompose_post.classify(decompose_post.readings(table),
                                    decompose_post.supply_edges(table["time"], table["v(vdd)"]))
    assert [reading["edge"] for reading in every] == ["start"] * 2 + ["quiet"] + ["rise"] * 4 + ["fall"] * 3
    assert every[3]["since_edge"] == pytest.approx(-0.84e-9, abs=0.06e-9)


def test_summary_names_each_class(tmp_path, capsys):
    shared = {2: -0.0004, 5: -0.0015, 6: 0.0009, 10: 0.0021, 11: -0.0008}
    # periods 7, 9 and 11 then read -1.0, -1.3 and -0.5 mV, each below the worst after a fall
    table = run(shared=shared, taps={(7, 16): -0.0020, (11, 17): 0.0006}, pin={9: 0.0013}, vcmi={5: 0.017})
    assert decompose_post.main(["--dir", str(write(table, tmp_path))]) == 0
    found = figures(capsys)
    assert found["shared_quiet_mv"] == pytest.approx(-0.4, abs=1e-3)
    assert found["own_quiet_mv"] == pytest.approx(-0.4, abs=1e-3)
    assert found["shared_rise_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert found["own_fall_mv"] == pytest.approx(2.1, abs=1e-3)
    assert found["shared_fall_mv"] == pytest.approx(2.1, abs=1e-3)
    assert found["t16_deviation_mv"] == pytest.approx(-2.0, abs=1e-3)
    assert found["t17_deviation_mv"] == pytest.approx(0.6, abs=1e-3)
    assert found["vcmi_excursion_mv"] == pytest.approx(17.0, abs=1e-3)
    assert found["pin_error_mv"] == pytest.approx(1.3, abs=1e-3)
    assert found["shared_first_rise_mv"] == pytest.approx(0.0, abs=1e-3)
    assert found["shared_first_fall_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert found["edge_phase_ns"] == pytest.approx(39.84, abs=0.06)
    assert found["half_difference_mv"] == pytest.approx(GAIN * 2.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.0009, -0.0012), (0.0012, -0.0009)])
def test_worst_keeps_the_larger_in_either_order(first, second):
    table = run(count=16, edges=((220e-9, 0.1), (380e-9, -0.1)), shared={2: first, 4: second, 6: second, 8: first})
    every = decompose_post.classify(decompose_post.readings(table),
                                    decompose_post.supply_edges(table["time"], table["v(vdd)"]))
    larger = first if abs(first) > abs(second) else second
    for kind in ("quiet", "rise"):
        chosen = decompose_post.worst([reading for reading in every if reading["edge"] == kind])
        assert chosen["shared"] == pytest.approx(larger, abs=1e-7)


def test_cycles_after_the_operating_point_belong_to_no_class(tmp_path, capsys):
    table = run(shared={0: 0.004, 1: -0.003, 2: -0.0002})
    assert decompose_post.main(["--dir", str(write(table, tmp_path))]) == 0
    assert figures(capsys)["shared_quiet_mv"] == pytest.approx(-0.2, abs=1e-3)


def test_deviations_are_against_the_last_quiet_cycle(tmp_path, capsys):
    # tap 16 low in the last quiet cycle: every later cycle reads 0.5 mV high against it, and
    # an earlier quiet cycle is not judged
    table = run(taps={(2, 16): -0.0005, (1, 16): 0.0003})
    assert decompose_post.main(["--dir", str(write(table, tmp_path))]) == 0
    assert figures(capsys)["t16_deviation_mv"] == pytest.approx(0.5, abs=1e-3)


def test_last_sampling_instant_without_a_decision_is_left_out():
    table = run(count=6)
    cut = table["time"] < 5 * PERIOD + 25e-9
    every = decompose_post.readings({name: values[cut] for name, values in table.items()})
    assert len(every) == 5


def test_comparators_out_of_order_fail():
    table = run(count=4)
    table["v(xarray.xcmp16.inp)"], table["v(xarray.xcmp17.inp)"] = (table["v(xarray.xcmp17.inp)"],
                                                                    table["v(xarray.xcmp16.inp)"])
    with pytest.raises(PostError):
        decompose_post.readings(table)


def test_missing_strobe_fails():
    table = run(count=4)
    table["v(lat)"] = np.zeros_like(table["time"])
    with pytest.raises(PostError):
        decompose_post.readings(table)


def test_still_supply_fails(tmp_path, capsys):
    assert decompose_post.main(["--dir", str(write(run(edges=()), tmp_path))]) == 1
    assert capsys.readouterr().out == ""


def test_no_quiet_cycle_fails(tmp_path, capsys):
    assert decompose_post.main(["--dir", str(write(run(edges=((10e-9, 0.1),)), tmp_path))]) == 1
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path, capsys):
    table = run(count=6)
    del table["v(xarray.xcmp17.inm)"]
    assert decompose_post.main(["--dir", str(write(table, tmp_path))]) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(tmp_path, capsys):
    assert decompose_post.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, capsys):
    shutil.copy(Path(__file__).parent / "cases" / "decompose_garbled.txt", tmp_path / "decompose.txt")
    assert decompose_post.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_brief_prints_one_line(tmp_path, capsys):
    table = run(shared={1: 0.003, 2: -0.0004, 4: -0.0015, 8: 0.0021})
    assert decompose_post.main(["--brief", "--dir", str(write(table, tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert "edge at  140.0 ns" in lines[0]
    assert "39.8 ns after a sampling instant" in lines[0]
    assert "quiet  -0.400 mV" in lines[0]
    assert "after rise  -1.500 mV" in lines[0]
    assert "after fall   2.100 mV" in lines[0]
    assert "first after rise   0.000 mV" in lines[0]
    assert "first after fall   0.000 mV" in lines[0]


def test_brief_fails_without_figures(tmp_path, capsys):
    assert decompose_post.main(["--brief", "--dir", str(write(run(edges=()), tmp_path))]) == 1
    assert capsys.readouterr().out == ""
