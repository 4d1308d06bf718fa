"""Tests of the logic state writer."""

from pathlib import Path

import pytest

import expand_logic
import logic_state
from logic_state import StateError

CASES = Path(__file__).resolve().parent / "cases"
KIT_CELLS = expand_logic.default_cell_netlist()
STATE = ["--set", "VALID=1", "--set", "count=2", "--set", "ERR=1"]


def written(tmp_path, case, state=STATE):
    output = tmp_path / "state.inc"
    status = logic_state.main([str(CASES / case), str(output), "--cells", str(KIT_CELLS), "--high", "1.8"] + state)
    return status, output


def ic_lines(path):
    """Each holder's level by instance and node."""
    levels = {}
    for line in path.read_text().splitlines():
        if not line.startswith("Bhold_"):
            continue
        fields = line.split()
        instance, storage = fields[1].split(".")[-2:]
        levels[(instance, storage)] = float(fields[-3].rstrip(")"))
    return levels


def test_known_answer(tmp_path):
    status, output = written(tmp_path, "logic_state_known.spice")
    assert status == 0
    levels = ic_lines(output)
    # Q of xu1 (VALID) high, count = 2 sets bit 1 only, ERR = 1 sets bit 0 only
    expected = {"xu1": 1, "xu3": 0, "xu4": 1, "xu5": 1, "xu6": 0}
    for instance, level in expected.items():
        assert levels[(instance, "a_1108_47#")] == 1.8 * level
        assert levels[(instance, "a_761_289#")] == 1.8 * level
        assert levels[(instance, "a_1283_21#")] == 1.8 * (1 - level)
        assert levels[(instance, "a_543_47#")] == 1.8 * (1 - level)
    assert not any(instance == "xu2" for instance, _ in levels)
    assert ("xdut.xlogic.xu1.a_1108_47# 0 I = time < 1p ? (v(xdut.xlogic.xu1.a_1108_47#) - 1.8) : 0"
            in output.read_text())


def test_flip_flop_without_state_fails(tmp_path):
    status, _ = written(tmp_path, "logic_state_known.spice", ["--set", "VALID=1", "--set", "count=2"])
    assert status == 1


def test_state_that_drives_nothing_fails(tmp_path):
    status, _ = written(tmp_path, "logic_state_known.spice", STATE + ["--set", "ready=1"])
    assert status == 1


def test_unknown_flip_flop_fails(tmp_path):
    status, _ = written(tmp_path, "logic_state_unknown_flop.spice")
    assert status == 1


def test_garbled_state_fails():
    with pytest.raises(StateError):
        logic_state.parse_assignments(["VALID"])
    with pytest.raises(StateError):
        logic_state.parse_assignments(["VALID=high"])


def test_missing_netlist_fails(tmp_path):
    status, _ = written(tmp_path, "no_such_netlist.spice")
    assert status == 1
