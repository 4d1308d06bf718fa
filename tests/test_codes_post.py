from pathlib import Path

import numpy as np
import pytest

import codes_post
from codes_post import PostError

VDD = 1.8
PERIOD = 40e-9


def synthetic_run(vfb_by_sample, codes_by_sample, valid_from, pd_fall=30e-9, p1e_lag=0.3e-9):
    """A run sampled every 0.1 ns: sample k at 20 ns + k periods, its code registered one CLK fall later."""
    count = len(vfb_by_sample)
    time = np.arange(0, (count + 2) * PERIOD, 0.1e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where((phase >= 0.5e-9) & (phase < 20.5e-9), VDD, 0.0)
    p1e = np.where((phase >= 4e-9) & (phase < 20.5e-9 + p1e_lag), VDD, 0.0)
    p1eb = VDD - np.where((phase >= 4e-9) & (phase < 20.5e-9 + p1e_lag - 0.2e-9), VDD, 0.0)
    pd = np.where(time < pd_fall, VDD, 0.0)
    sample_index = np.floor((time - 23.5e-9) / PERIOD).astype(int) + 1
    vfb = np.array([vfb_by_sample[min(max(k, 0), count - 1)] for k in sample_index])
    register_index = np.floor((time - 21.5e-9) / PERIOD).astype(int)
    err = np.zeros((5, len(time)))
    valid = np.zeros(len(time))
    for point, k in enumerate(register_index):
        source = k - 1
        if 0 <= source < count:
            word = codes_by_sample[source] & 31
            for bit in range(5):
                err[bit, point] = VDD * ((word >> bit) & 1)
            valid[point] = VDD if source >= valid_from else 0.0
    table = {"time": time, "v(clk)": clk, "v(pd)": pd, "v(vfb)": vfb, "v(xdut.p1e)": p1e,
             "v(xdut.p1eb)": p1eb, "v(valid)": valid}
    for bit in range(5):
        table[f"v(err{bit})"] = err[bit]
    return table


def centres(codes):
    return [codes_post.VREF - (code + 0.5) * codes_post.LSB for code in codes]


def test_ideal_code_ends_and_sign():
    assert codes_post.ideal_code(0.7225) == 15
    assert codes_post.ideal_code(0.8775) == -16
    assert codes_post.ideal_code(0.7975) == 0
    assert codes_post.ideal_code(0.8025) == -1
    assert codes_post.ideal_code(0.60) == 15
    assert codes_post.ideal_code(1.00) == -16


def test_decode_twos_complement():
    assert codes_post.decode([1, 1, 1, 1, 1]) == -1
    assert codes_post.decode([0, 0, 0, 0, 1]) == -16
    assert codes_post.decode([1, 1, 1, 1, 0]) == 15
    assert codes_post.decode([0, 1, 0, 0, 0]) == 2


def test_known_codes_all_right():
    codes = [0, -16, 15, 3, -7, 1, -1]
    records = codes_post.judge(synthetic_run(centres(codes), codes, valid_from=0))
    assert [record["code"] for record in records] == codes
    assert sum(record["code"] != record["expected"] for record in records) == 0


def test_errors_counted_and_valid_gates():
    codes = [0, 5, -5, 9, 9, -2]
    wrong = [0, 6, -5, 9, -9, -2]
    records = codes_post.judge(synthetic_run(centres(codes), wrong, valid_from=2))
    assert len(records) == 4
    assert sum(record["code"] != record["expected"] for record in records) == 1


def test_register_latency_is_one_period():
    # A stream that changes every sample is judged wrong everywhere if read one period early or late.
    codes = [-16, 15, -15, 14, -14, 13]
    records = codes_post.judge(synthetic_run(centres(codes), codes, valid_from=0))
    assert [record["expected"] for record in records] == codes
    shifted = codes[1:] + codes[:1]
    records = codes_post.judge(synthetic_run(centres(codes), shifted, valid_from=0))
    assert sum(record["code"] != record["expected"] for record in records) == len(codes)


def test_vfb_read_at_sampling_instant_not_after_step():
    codes = [4, -4, 4, -4]
    table = synthetic_run(centres(codes), codes, valid_from=0)
    records = codes_post.judge(table)
    assert [round(record["vfb"], 5) for record in records] == [round(v, 5) for v in centres(codes)]


def test_wake_time_first_code_within_one_lsb():
    codes = [3, 3, 3, 3, 3, 3]
    reported = [0, 9, 4, 3, 3, 3]
    table = synthetic_run(centres(codes), reported, valid_from=1)
    records = codes_post.judge(table, valid_only=False)
    wake = codes_post.wake_time(table, records)
    # sample 2 (within 1 LSB) is registered at the CLK fall of 140.5 ns; PD fell at 30 ns
    assert wake == pytest.approx(110.5, abs=1.0)
    table = synthetic_run(centres(codes), [3] * 6, valid_from=1)
    records = codes_post.judge(table, valid_only=False)
    # sample 1 is registered at 100.5 ns and VALID rises with it at 101.5 ns
    assert codes_post.wake_time(table, records) == pytest.approx(71.5, abs=1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PostError):
        codes_post.read_table(tmp_path / "codes.txt")
    assert codes_post.main(["convert", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["codes_garbled.txt", "codes_short_row.txt"])
def test_garbled_file_fails(case):
    from pathlib import Path
    folder = Path(__file__).parent / "cases"
    with pytest.raises(PostError):
        codes_post.read_table(folder / case)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    with pytest.raises(PostError):
        codes_post.read_table(path)


def test_vfb_read_before_the_sampling_edge_kick():
    # P1E falls 1.5 ns after CLK and P1EB starts 0.2 ns ahead of it. VFB slews at 1 mV/ns
    # and jumps by 20 mV once P1EB has started to rise. The read must take the value at the
    # start of the edge, neither the CLK-fall value nor the kicked one.
    codes = [0, 0, 0, 0]
    table = synthetic_run(centres(codes), codes, valid_from=0, p1e_lag=1.5e-9)
    time = table["time"]
    phase = np.mod(time, PERIOD)
    slope = np.where((phase > 19e-9) & (phase < 21.9e-9), (phase - 19e-9) * 1e6, 0.0)
    kick = np.where((phase >= 21.9e-9) & (phase < 24e-9), 0.02, 0.0)
    table["v(vfb)"] = table["v(vfb)"] + slope + kick
    records = codes_post.judge(table)
    # P1EB passes 10 % at about 21.8 ns and VFB is read 0.1 ns earlier
    assert records[1]["vfb"] == pytest.approx(centres([0])[0] + 2.7e-3, abs=0.15e-3)


def test_missing_p1eb_edge_fails():
    codes = [0, 0, 0]
    table = synthetic_run(centres(codes), codes, valid_from=0)
    table["v(xdut.p1eb)"] = np.zeros_like(table["time"])
    with pytest.raises(PostError):
        codes_post.judge(table)


def test_no_sampling_edge_fails():
    codes = [0, 0, 0]
    table = synthetic_run(centres(codes), codes, valid_from=0)
    table["v(xdut.p1e)"] = np.zeros_like(table["time"])
    with pytest.raises(PostError):
        codes_post.judge(table)


def test_tap_error_known_answer_and_sign():
    codes = [0, 2, -1, 1]
    table = synthetic_run(centres(codes), codes, valid_from=0)
    table["v(vfb_src)"] = table["v(vfb)"].copy()
    # the tap sits 1 mV high while VFB follows its source
    table["v(xdut.t16)"] = np.full_like(table["time"], codes_post.VREF + 1e-3)
    records = codes_post.judge(table, valid_only=False)
    assert codes_post.tap_error(table, records) == pytest.approx(1e-3, rel=1e-3)
    # VFB 2 mV below its source with the tap exact reads as 2 mV, whichever moved
    table["v(xdut.t16)"] = np.full_like(table["time"], codes_post.VREF)
    table["v(vfb_src)"] = table["v(vfb)"] + 2e-3
    records = codes_post.judge(table, valid_only=False)
    assert codes_post.tap_error(table, records) == pytest.approx(2e-3, rel=1e-3)


def threshold_run(tap, flip_after, offsets_mv):
    vfb = [0.72 + 0.005 * tap + offset / 1000 for offset in offsets_mv]
    table = synthetic_run(vfb, [0] * len(vfb), valid_from=0)
    records = codes_post.judge(table, valid_only=False)
    for name in ("v(xdut.d15)", "v(xdut.d16)"):
        table[name] = np.zeros_like(table["time"])
    flipping = f"v(xdut.d{tap})"
    read_times = [record["read_ns"] * 1e-9 for record in records]
    # the decision of sample k is held from its read time onwards
    level = np.zeros_like(table["time"])
    for index, when in enumerate(read_times):
        if index >= flip_after:
            level[table["time"] >= when - 5e-9] = VDD
    table[flipping] = level
    return table, codes_post.judge(table, valid_only=False)


def test_threshold_known_answer():
    offsets = [-1.0, -0.5, 0.0, 0.5, 1.0, 1.5]
    table, records = threshold_run(16, 3, offsets)
    tap, volts = codes_post.threshold(table, records)
    assert tap == 16
    assert (volts - 0.80) * 1e3 == pytest.approx(0.25, abs=1e-6)


def test_threshold_falling_decision_fails():
    offsets = [-1.0, -0.5, 0.0, 0.5]
    table, records = threshold_run(16, 2, offsets)
    table["v(xdut.d16)"] = VDD - table["v(xdut.d16)"]
    with pytest.raises(PostError):
        codes_post.threshold(table, records)


def test_threshold_without_flip_fails():
    offsets = [-1.0, -0.5, 0.0, 0.5]
    table, records = threshold_run(16, 10, offsets)
    with pytest.raises(PostError):
        codes_post.threshold(table, records)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def powerup_run(start_count, start_valid, valid_from=4, vdd_from=1.2):
    """A run whose every level follows a VDD that ramps from vdd_from to 1.8 V over the run."""
    codes = [0, 7, -8, 3, -4, 12, -13, 1]
    table = synthetic_run(centres(codes), codes, valid_from=valid_from)
    time = table["time"]
    vdd = vdd_from + (VDD - vdd_from) * time / time[-1]
    for name in ["v(clk)", "v(pd)", "v(xdut.p1e)", "v(xdut.p1eb)", "v(valid)"] + codes_post.ERR_BITS:
        table[name] = table[name] * vdd / VDD
    table["v(pd)"] = np.zeros(len(time))
    for bit in range(4):
        high = (start_count >> bit) & 1
        table[f"v(xdut.xlogic.count_{bit})"] = vdd * high
    if start_valid:
        table["v(valid)"][0] = vdd[0]
    table["v(vdd)"] = vdd
    return table


def test_powerup_known_answer(tmp_path, capsys):
    table = powerup_run(0, False)
    write_table(tmp_path / "codes.txt", table)
    assert codes_post.main(["powerup", "--start", "zero", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "code_errors = 0" in out
    # Sample 4 falls at 180.5 ns and is registered by the CLK fall at 220.5 ns; VALID rises with it
    rise = 221.5e-9
    expected = 1.2 + 0.6 * rise / table["time"][-1]
    printed = float(out.split("vdd_at_valid_v = ")[1].split()[0])
    assert abs(printed - expected) < 0.01


def test_powerup_levels_follow_vdd():
    # At a low supply a high bit sits below half the CLK peak; it must still read high.
    table = powerup_run(0, False, valid_from=0, vdd_from=0.8)
    records = codes_post.judge(table)
    assert records and all(record["code"] == record["expected"] for record in records)


def test_powerup_wrong_start_fails(tmp_path):
    write_table(tmp_path / "codes.txt", powerup_run(0, False))
    assert codes_post.main(["powerup", "--start", "full", "--dir", str(tmp_path)]) == 1
    write_table(tmp_path / "codes.txt", powerup_run(10, True))
    assert codes_post.main(["powerup", "--start", "zero", "--dir", str(tmp_path)]) == 1
    assert codes_post.main(["powerup", "--start", "full", "--dir", str(tmp_path)]) == 0


def test_powerup_without_valid_or_vdd_fails(tmp_path):
    table = powerup_run(0, False, valid_from=99)
    write_table(tmp_path / "codes.txt", table)
    assert codes_post.main(["powerup", "--start", "zero", "--dir", str(tmp_path)]) == 1
    table = powerup_run(0, False)
    del table["v(vdd)"]
    write_table(tmp_path / "codes.txt", table)
    assert codes_post.main(["powerup", "--start", "zero", "--dir", str(tmp_path)]) == 1


VCMI_REST = 1.044


def awake_run(codes, start_code, vfb_offsets_mv=None, bias_ua=(108.0, 60.0), vcmi_dips=None, boost_gates=None):
    """A run that starts awake: VALID high throughout, ERR holding start_code until sample 0 is registered.

    vcmi_dips maps a sample to the VCMI low and boost_gates a sample to the boost gate voltage,
    each held for 5 ns in the middle of the cycle that ends at that sample's instant.
    """
    table = synthetic_run(centres(codes), codes, valid_from=0)
    time = table["time"]
    before_first = time < 61.5e-9
    word = start_code & 31
    for bit in range(5):
        table[f"v(err{bit})"][before_first] = VDD * ((word >> bit) & 1)
    table["v(valid)"] = np.full_like(time, VDD)
    table["v(pd)"] = np.zeros_like(time)
    table["v(vfb)"][time < 23.5e-9] = centres([start_code])[0]
    offsets = vfb_offsets_mv or [0.0] * len(codes)
    index = np.clip(np.floor((time - 23.5e-9) / PERIOD).astype(int) + 1, 0, len(codes) - 1)
    table["v(vfb_src)"] = table["v(vfb)"] - np.array(offsets)[index] * 1e-3
    table["i(vmeter_bias)"] = np.where(time < 1e-9, bias_ua[0], bias_ua[1]) * 1e-6
    # sample k is taken where P1E falls, at 20.8 ns plus k periods
    table["v(xdut.vcmi)"] = np.full_like(time, VCMI_REST)
    table["v(xdut.xbias.bgp)"] = np.full_like(time, VDD)
    for name, events in (("v(xdut.vcmi)", vcmi_dips), ("v(xdut.xbias.bgp)", boost_gates)):
        for sample, volts in (events or {}).items():
            middle = 20.8e-9 + (sample - 0.5) * PERIOD
            table[name][(time > middle - 2.5e-9) & (time < middle + 2.5e-9)] = volts
    # end the run before the sampling instant that has no code of its own
    keep = time < (len(codes) + 1) * PERIOD
    return {name: values[keep] for name, values in table.items()}


def test_codes_before_time_zero_are_dropped():
    codes = [0, -16, 15, 2]
    table = awake_run(codes, start_code=0)
    dropped = codes_post.unsampled_codes(table)
    # only the CLK fall at 20.5 ns comes before sample 0 is registered at 60.5 ns
    assert len(dropped) == 1
    assert dropped[0]["read_ns"] == pytest.approx(30.5, abs=0.2)
    assert dropped[0]["code"] == 0 and dropped[0]["valid"]
    records = codes_post.judge(table)
    assert [record["code"] for record in records] == codes
    assert records[0]["read_ns"] == pytest.approx(70.5, abs=0.2)


def test_awake_start_known_answer():
    codes = [0, -16, 15, 2]
    table = awake_run(codes, start_code=0)
    codes_post.check_awake_start(table, codes_post.unsampled_codes(table))


def test_awake_start_with_another_code_fails():
    codes = [0, -16, 15, 2]
    table = awake_run(codes, start_code=3)
    table["v(vfb)"][table["time"] < 23.5e-9] = centres([0])[0]
    with pytest.raises(PostError):
        codes_post.check_awake_start(table, codes_post.unsampled_codes(table))


def test_awake_start_with_valid_low_fails():
    codes = [0, -16, 15, 2]
    table = awake_run(codes, start_code=0)
    table["v(valid)"][table["time"] < 50e-9] = 0.0
    with pytest.raises(PostError):
        codes_post.check_awake_start(table, codes_post.unsampled_codes(table))


@pytest.mark.parametrize("offsets, worst", [
    ([0.5, -2.0, 1.0, 0.2], -2.0),
    ([0.5, 2.0, -1.0, 0.2], 2.0),
    ([0.2, 1.0, -2.0, 0.5], -2.0),
])
def test_settle_error_picks_the_largest_either_sign(offsets, worst):
    codes = [0, -16, 15, 2]
    records = codes_post.judge(awake_run(codes, start_code=0, vfb_offsets_mv=offsets))
    # the pin minus its source, read at each sampling instant
    assert [round(record["settle"] * 1e3, 6) for record in records] == offsets
    assert codes_post.settle_error(records) * 1e3 == pytest.approx(worst, abs=1e-6)


def test_settle_error_without_source_fails():
    codes = [0, -16, 15, 2]
    table = awake_run(codes, start_code=0)
    del table["v(vfb_src)"]
    with pytest.raises(PostError):
        codes_post.settle_error(codes_post.judge(table))


def test_convert_awake_without_bias_meter_fails(tmp_path):
    table = awake_run([0, -16, 15, 2], start_code=0)
    del table["i(vmeter_bias)"]
    write_table(tmp_path / "codes.txt", table)
    assert codes_post.main(["convert", "--awake", "--dir", str(tmp_path)]) == 1


def test_convert_awake_case_without_source_fails(capsys):
    folder = Path(__file__).parent / "cases"
    assert (folder / "codes_awake_no_source.txt").is_file()
    assert codes_post.main(["convert", "--awake", "--dir", str(folder), "--file", "codes_awake_no_source.txt"]) == 1
    assert "v(vfb_src)" in capsys.readouterr().err


@pytest.mark.parametrize("dips, lowest", [
    ({1: 1.036, 3: 0.96}, 0.96),
    ({1: 0.96, 3: 1.036}, 0.96),
])
def test_vcmi_low_by_cycle_and_lowest(dips, lowest):
    codes = [0, -16, 15, 2]
    records = codes_post.judge(awake_run(codes, start_code=0, vcmi_dips=dips))
    assert [record["vcmi_low"] for record in records] == pytest.approx(
        [dips.get(sample, VCMI_REST) for sample in range(len(codes))], abs=1e-9)
    assert codes_post.bias_summary(records) == (pytest.approx(lowest, abs=1e-9), 0)


def test_boost_counted_in_the_cycle_before_its_sample():
    # A gate 1.15 V below the supply fires the boost, 0.3 V below does not.
    codes = [0, -16, 15, 2, -3]
    records = codes_post.judge(awake_run(codes, start_code=0, boost_gates={2: VDD - 1.15, 4: VDD - 0.3}))
    assert [record["boost"] for record in records] == [False, False, True, False, False]
    assert codes_post.bias_summary(records)[1] == 1


def test_convert_awake_prints_its_figures(tmp_path, capsys):
    codes = [0, -16, 15, 2]
    table = awake_run(codes, start_code=0, vfb_offsets_mv=[0.5, -2.5, 1.0, 0.2],
                      vcmi_dips={2: 1.0371}, boost_gates={2: 0.65, 3: 0.9})
    write_table(tmp_path / "codes.txt", table)
    assert codes_post.main(["convert", "--awake", "--table", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "i_bias_start_ua = 108.00" in out
    assert "conversions = 4" in out
    assert "code_errors = 0" in out
    assert "settle_error_mv = 2.500" in out
    assert "vcmi_low_v = 1.0371" in out
    assert "boost_cycles = 2" in out
    assert "sampled before time zero" in out
    assert out.count("fired") == 2


@pytest.mark.parametrize("column", ["v(xdut.vcmi)", "v(xdut.xbias.bgp)"])
def test_convert_without_vcmi_or_boost_gate_fails(tmp_path, capsys, column):
    table = awake_run([0, -16, 15, 2], start_code=0)
    del table[column]
    write_table(tmp_path / "codes.txt", table)
    assert codes_post.main(["convert", "--awake", "--dir", str(tmp_path)]) == 1
    assert column in capsys.readouterr().err
