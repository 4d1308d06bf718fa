from pathlib import Path

import numpy as np
import pytest

import supply_post
from waveforms import PostError, window_mean

VDD = 1.8
PERIOD = 40e-9


def run(stop=1.1e-6, pd_rise=161e-9, clock_pulses=18, supply_ua=(300.0, 1.0, 0.5), vrp_ua=0.0, vrn_ua=0.0,
        valid_rise=None):
    """Supply currents as the deck writes them: a source delivering current reads negative."""
    time = np.arange(0, stop, 0.1e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where((phase >= 0.5e-9) & (phase < 20.5e-9) & (time < clock_pulses * PERIOD), VDD, 0.0)
    pd = np.where(time > pd_rise, VDD, 0.0)
    active, running, stopped = supply_ua
    drawn = np.where(time < pd_rise, active, np.where(time < clock_pulses * PERIOD, running, stopped))
    table = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clk,
        "v(pd)": pd,
        "i(vsupply)": -drawn * 1e-6,
        "i(vvrp)": np.full_like(time, -vrp_ua * 1e-6),
        "i(vvrn)": np.full_like(time, vrn_ua * 1e-6),
    }
    if valid_rise is not None:
        table["v(valid)"] = np.where(time > valid_rise, VDD, 0.0)
    return table


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_power_down_running_and_stopped():
    running, stopped = supply_post.power_down(run())
    assert running == pytest.approx(1.0e-6, rel=0.02)
    assert stopped == pytest.approx(0.5e-6, rel=0.02)


def test_ladder_left_on_is_not_cancelled():
    # VRP delivers 3 uA and VRN absorbs it: the signed sum would be zero.
    running, _ = supply_post.power_down(run(vrp_ua=3.0, vrn_ua=3.0))
    assert running == pytest.approx(4.0e-6, rel=0.02)


@pytest.mark.parametrize("vrp, vrn", [(2.0, 0.5), (0.5, 2.0)])
def test_larger_window_end_is_taken_either_way(vrp, vrn):
    running, _ = supply_post.power_down(run(vrp_ua=vrp, vrn_ua=vrn))
    assert running == pytest.approx(3.0e-6, rel=0.02)


def test_clock_must_run_in_power_down_window():
    with pytest.raises(PostError):
        supply_post.power_down(run(clock_pulses=6))


def test_pd_never_rising_fails():
    with pytest.raises(PostError):
        supply_post.power_down(run(pd_rise=2e-6))


def test_active_power_known_answer():
    table = run(stop=1.3e-6, pd_rise=2e-6, clock_pulses=100, supply_ua=(500.0, 0.0, 0.0), valid_rise=780e-9)
    assert supply_post.active_power(table) == pytest.approx(0.9e-3, rel=0.01)


def test_active_window_past_the_run_fails():
    table = run(stop=1.0e-6, pd_rise=2e-6, clock_pulses=100, valid_rise=780e-9)
    with pytest.raises(PostError):
        supply_post.active_power(table)


def test_missing_file_fails(tmp_path):
    assert supply_post.main(["pd", "--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "supply.txt"
    path.write_text("time v(vdd) v(clk) v(pd) i(vsupply) i(vvrp) i(vvrn)\n0 1.8 0 0 nan 0 0\n1e-9 1.8 0 0 0 0 0\n")
    assert supply_post.main(["pd", "--dir", str(tmp_path)]) == 1


def with_sr_latches(table, balanced_tap=None):
    for tap in range(1, 32):
        table[f"v(xdut.d{tap})"] = np.zeros_like(table["time"])
        table[f"v(xdut.xarray.xcmp{tap}.db)"] = np.full_like(table["time"], VDD)
    if balanced_tap is not None:
        table[f"v(xdut.d{balanced_tap})"][:] = 0.8
        table[f"v(xdut.xarray.xcmp{balanced_tap}.db)"][:] = 1.0
    return table


def test_sr_latch_difference_finds_the_balanced_latch():
    table = with_sr_latches(run())
    assert supply_post.sr_latch_difference(table, 400e-9) == pytest.approx(VDD)
    table = with_sr_latches(run(), balanced_tap=17)
    assert supply_post.sr_latch_difference(table, 400e-9) == pytest.approx(0.2)


def test_sr_latch_missing_column_fails():
    table = with_sr_latches(run())
    del table["v(xdut.xarray.xcmp5.db)"]
    with pytest.raises(PostError):
        supply_post.sr_latch_difference(table, 400e-9)


def awake_power_run(stop=0.45e-6, blocks_ua=None, early_array_ua=2000.0):
    """A power run that starts awake: VALID high from time zero, CLK high until its first fall at 20 ns."""
    blocks_ua = blocks_ua or {"clkgen": 150.0, "bias": 100.0, "array": 400.0, "logic": 10.0}
    time = np.arange(0, stop, 0.1e-9)
    phase = np.mod(time - 0.5e-9, PERIOD)
    clk = np.where((phase < 20e-9) | (time < 0.5e-9), VDD, 0.0)
    table = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clk,
        "v(pd)": np.zeros_like(time),
        "v(valid)": np.full_like(time, VDD),
        "i(vvrp)": np.full_like(time, -3.3e-6),
        "i(vvrn)": np.full_like(time, 3.1e-6),
    }
    total = np.zeros_like(time)
    for name, current in blocks_ua.items():
        drawn = np.full_like(time, current * 1e-6)
        if name == "array":
            # the start from the operating point draws more before the first CLK rise
            drawn[time < 40e-9] = early_array_ua * 1e-6
        if name == "bias":
            # and the bias settles from its operating point after time zero
            drawn[(time > 1e-9) & (time < 40e-9)] = 50e-6
        table[f"i(vmeter_{name})"] = drawn
        total += drawn
    table["i(vsupply)"] = -total
    return table


def test_awake_window_starts_at_first_clock_rise():
    start, stop = supply_post.active_window(awake_power_run())
    assert start == pytest.approx(40.5e-9, abs=0.2e-9)
    assert stop - start == pytest.approx(400e-9)


def test_block_currents_known_answer():
    currents = supply_post.block_currents(awake_power_run())
    assert currents["clkgen"] == pytest.approx(150e-6, rel=1e-3)
    assert currents["bias"] == pytest.approx(100e-6, rel=1e-3)
    assert currents["array"] == pytest.approx(400e-6, rel=1e-3)
    assert currents["logic"] == pytest.approx(10e-6, rel=1e-3)
    assert currents["vdd"] == pytest.approx(660e-6, rel=1e-3)
    # VRP delivers 3.3 uA and VRN takes back 3.1 uA
    assert currents["vrp"] == pytest.approx(3.3e-6, rel=1e-3)
    assert currents["vrn"] == pytest.approx(3.1e-6, rel=1e-3)
    assert supply_post.active_power(awake_power_run()) == pytest.approx(1.8 * 660e-6, rel=1e-3)


def test_unmetered_supply_current_fails():
    table = awake_power_run()
    table["i(vsupply)"] = table["i(vsupply)"] - 20e-6
    with pytest.raises(PostError):
        supply_post.block_currents(table)


def test_power_prints_each_block(tmp_path, capsys):
    table = awake_power_run()
    names = list(table)
    with open(tmp_path / "supply.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([table[name] for name in names])[::5]:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    assert supply_post.main(["power", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "p_active_mw = 1.188" in out
    assert "i_bias_start_ua = 100.00" in out
    assert "i_array_ua = 400.00" in out
    assert "i_bias_ua = 100.00" in out


def test_power_without_block_meters_fails():
    folder = Path(__file__).parent / "cases"
    assert (folder / "supply_no_meters.txt").is_file()
    assert supply_post.main(["power", "--dir", str(folder), "--file", "supply_no_meters.txt"]) == 1
