"""Tests of the top level's wrapper around its core."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuits(path):
    """Port lists and instance lines of every subcircuit in a SPICE file, continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = {}
    name = None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt":
            name = fields[1]
            found[name] = {"ports": fields[2:], "instances": []}
        elif fields[0].lower().startswith(".ends"):
            name = None
        elif name:
            found[name]["instances"].append(fields)
    return found


def test_wrapper_ties_every_block_supply_to_vdd():
    found = subcircuits(ROOT / "spice" / "hemwin.spice")
    top, core = found["hemwin"], found["hemwin_core"]
    assert top["ports"] == ["VDD", "VSS", "VFB", "VRP", "VRN", "CLK", "PD",
                            "ERR0", "ERR1", "ERR2", "ERR3", "ERR4", "VALID"]
    assert len(top["instances"]) == 1
    nets = top["instances"][0][1:-1]
    assert top["instances"][0][-1] == "hemwin_core"
    assert len(nets) == len(core["ports"])
    wiring = dict(zip(core["ports"], nets))
    supplies = [port for port in core["ports"] if port.startswith("VDD_")]
    assert supplies and all(wiring[port] == "VDD" for port in supplies)
    assert all(wiring[port] == port for port in core["ports"] if port not in supplies)


def test_every_block_has_its_own_supply_pin():
    core = subcircuits(ROOT / "spice" / "hemwin.spice")["hemwin_core"]
    supplies = {fields[1] for fields in core["instances"] if fields[0].upper().startswith("X")}
    assert supplies >= {"VDD_CLKGEN", "VDD_BIAS", "VDD_ARRAY", "VDD_LOGIC"}
    assert "VDD" not in {net for fields in core["instances"] for net in fields[1:-1]}
