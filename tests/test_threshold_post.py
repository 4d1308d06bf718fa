import shutil
from pathlib import Path

import numpy as np
import pytest

import threshold_post
from waveforms import PostError
from tables import printed_figures, write_table

VDD = 1.8
PERIOD = 40e-9
STEP = 0.05e-9
VCMI = 1.066
SAMPLE = 21.3e-9
LATCH = 40.9e-9


def run(count=9, low=16, gain=0.87, errors=0.0, tap_offsets=(0.0, 0.0), pin=None, vbn=0.75):
    """A threshold run: P1EB rises at 21.3 ns and LAT at 40.9 ns in every period.

    errors holds the shared threshold error of each sample in V (or one value for all),
    and the top plates carry gain times the tap less the pin plus that error from P2 until
    the next LAT has risen. Elsewhere they carry a differential that no reading may take.
    """
    time = np.arange(0, count * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    index = np.floor(time / PERIOD).astype(int)
    high = low + 1
    pin = threshold_post.ideal(low) + 0.0025 if pin is None else pin
    levels = {low: threshold_post.ideal(low) + tap_offsets[0], high: threshold_post.ideal(high) + tap_offsets[1]}
    errors = np.broadcast_to(np.asarray(errors, dtype=float), (count,))

    # P1EB and LAT, with kicks on the pin and taps at the P1EB fall and after the release
    p1eb = np.where((phase >= 6e-9) & (phase < SAMPLE), 0.0, VDD)
    lat = np.where((phase >= LATCH - PERIOD) & (phase < LATCH - PERIOD + 20e-9), VDD, 0.0)
    pull = np.where((phase >= 5e-9) & (phase < 7e-9), -0.01, 0.0)
    kick = np.where((phase >= SAMPLE) & (phase < SAMPLE + 1e-9), 0.02, 0.0)
    table = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(vbn)": np.full_like(time, vbn),
        "v(vfb)": pin + pull + kick,
        "v(vcmi)": np.full_like(time, VCMI),
        "v(p1eb)": p1eb,
        "v(lat)": lat,
    }

    # top plates hold the sample of the period before from P2 to the next LAT
    held = np.where(phase >= 24e-9, index, index - 1)
    holding = (phase >= 24e-9) | (phase < 1.5e-9)
    for tap in (low, high):
        table[f"v(t{tap})"] = levels[tap] + 0.25 * (pull + kick)
        error = errors[np.clip(held, 0, count - 1)]
        plates = gain * (levels[tap] - pin + error)
        table[f"v(xarray.xcmp{tap}.inp)"] = VCMI + np.where(holding, plates, 0.05)
        table[f"v(xarray.xcmp{tap}.inm)"] = np.full_like(time, VCMI)
    return table


def write(table, folder):
    return write_table(table, folder, "threshold.txt")


def figures(capsys):
    return printed_figures(capsys)


def test_cycles_after_the_ladder_has_settled():
    table = run(count=9)
    cycles = threshold_post.readings(table, threshold_post.pair(table))
    # P1EB rises at 181.3 to 341.3 ns, and the last LAT at 360.9 ns is past the run
    assert len(cycles) == 4
    assert cycles[0]["time"] == pytest.approx(181.3e-9 - 0.6e-9, abs=0.06e-9)


def test_known_gain_and_error(tmp_path, capsys):
    table = run(gain=0.87, errors=-0.0006, tap_offsets=(-0.0004, 0.0002))
    cycles = threshold_post.readings(table, threshold_post.pair(table))
    assert cycles[0]["gain"] == pytest.approx(0.87, rel=1e-3)
    assert cycles[0]["error"] == pytest.approx(-0.0006, abs=2e-6)
    assert threshold_post.main(["--dir", str(write(table, tmp_path))]) == 0
    found = figures(capsys)
    assert found["threshold_offset_mv"] == pytest.approx(0.6, abs=0.005)
    assert found["tap_error_mv"] == pytest.approx(0.4, abs=0.005)


def test_positive_error_keeps_its_sign():
    table = run(gain=0.5, errors=0.0003)
    cycles = threshold_post.readings(table, threshold_post.pair(table))
    assert cycles[0]["gain"] == pytest.approx(0.5, rel=1e-3)
    assert cycles[0]["error"] == pytest.approx(0.0003, abs=2e-6)


def test_pin_off_centre_is_not_an_error():
    # The pin 1 mV above the midpoint moves both differentials, not the threshold.
    table = run(errors=-0.0002, pin=threshold_post.ideal(16) + 0.0035)
    cycles = threshold_post.readings(table, threshold_post.pair(table))
    assert cycles[-1]["error"] == pytest.approx(-0.0002, abs=2e-6)


@pytest.mark.parametrize("errors, expected", [
    ([0, 0, 0, 0, 0, -0.0003, 0.0005, 0, 0], 0.0005),
    ([0, 0, 0, 0, 0, 0.0003, -0.0005, 0, 0], -0.0005),
    ([0, 0, 0, 0, 0, -0.0005, 0.0003, 0, 0], -0.0005),
])
def test_worst_cycle_in_either_order(errors, expected):
    table = run(errors=errors)
    cycles = threshold_post.readings(table, threshold_post.pair(table))
    assert threshold_post.largest([cycle["error"] for cycle in cycles]) == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("offsets", [(0.0002, -0.0004), (-0.0004, 0.0002)])
def test_worst_tap_in_either_order(tmp_path, capsys, offsets):
    assert threshold_post.main(["--dir", str(write(run(tap_offsets=offsets), tmp_path))]) == 0
    assert figures(capsys)["tap_error_mv"] == pytest.approx(0.4, abs=0.005)


def test_last_tap_pair(tmp_path, capsys):
    table = run(low=30, errors=0.0001)
    assert threshold_post.pair(table) == [30, 31]
    assert threshold_post.main(["--dir", str(write(table, tmp_path))]) == 0
    assert figures(capsys)["threshold_offset_mv"] == pytest.approx(0.1, abs=0.005)


def test_short_run_fails():
    table = run(count=6)
    with pytest.raises(PostError):
        threshold_post.readings(table, threshold_post.pair(table))


def test_flat_plates_fail():
    table = run()
    table["v(xarray.xcmp17.inp)"] = table["v(xarray.xcmp16.inp)"]
    with pytest.raises(PostError):
        threshold_post.readings(table, threshold_post.pair(table))


def test_taps_not_adjacent_fail():
    table = run()
    table["v(t18)"] = table.pop("v(t17)")
    with pytest.raises(PostError):
        threshold_post.pair(table)


def test_missing_plate_fails(tmp_path, capsys):
    table = run()
    del table["v(xarray.xcmp17.inm)"]
    assert threshold_post.main(["--dir", str(write(table, tmp_path))]) == 1
    assert "threshold_offset_mv" not in figures(capsys)


def test_unbiased_start_fails(tmp_path, capsys):
    assert threshold_post.main(["--dir", str(write(run(vbn=0.05), tmp_path))]) == 1
    assert "threshold_offset_mv" not in figures(capsys)


def test_missing_file_fails(tmp_path, capsys):
    assert threshold_post.main(["--dir", str(tmp_path)]) == 1
    assert "threshold_offset_mv" not in figures(capsys)


def test_garbled_file_fails(tmp_path, capsys):
    shutil.copy(Path(__file__).parent / "cases" / "threshold_garbled.txt", tmp_path / "threshold.txt")
    assert threshold_post.main(["--dir", str(tmp_path)]) == 1
    assert "tap_error_mv" not in figures(capsys)
