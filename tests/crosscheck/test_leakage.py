import re
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent.parent / "cases"
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^[0-9.]+(e[+-]?[0-9]+)?[munpf]?$", re.IGNORECASE)
TOLERANCE = 0.10


def devices(netlist_text, model):
    """Geometry of every device of one model in an extracted netlist, as written there."""
    found = []
    for line in re.findall(rf"^X\S*(?:\s+\S+){{4}}\s+{model}\s.*$", netlist_text, re.MULTILINE | re.IGNORECASE):
        values = dict(re.findall(r"(\w+)=(\S*)", line))
        for key in GEOMETRY:
            if not NUMBER.match(values.get(key, "")):
                raise ValueError(f"{model}: no readable {key} in '{line.strip()}'")
        found.append({key: values[key] for key in GEOMETRY})
    if not found:
        raise ValueError(f"the netlist has no {model} device")
    return found


# NETLIST READING
def test_garbled_device_line_fails():
    with pytest.raises(ValueError, match="no readable l in 'xbroken"):
        devices((CASES / "garbled.sp").read_text(), "sg13_lv_nmos")


def test_missing_device_fails():
    with pytest.raises(ValueError, match="no sg13_lv_pmos device"):
        devices((CASES / "garbled.sp").read_text(), "sg13_lv_pmos")


# LEAKAGE
def test_leakage_of_each_state_from_lone_devices(spice, corner, netlist, inverter):
    liberty_pw = {str(group["when"]).strip('"'): float(group["value"])
                  for group in inverter.get_groups("leakage_power")}
    vdd = corner.vdd

    # Drain on the output level, gate on A, source and bulk on their rail
    lines = []
    for state, level in (("!A", 0), ("A", 1)):
        tag = "low" if level == 0 else "high"
        lines += [f"vvdd_{tag} vdd_{tag} 0 {vdd:g}", f"vy_{tag} y_{tag} 0 {vdd * (1 - level):g}",
                  f"va_{tag} a_{tag} 0 {vdd * level:g}"]
        for model, rail in (("sg13_lv_nmos", "0"), ("sg13_lv_pmos", f"vdd_{tag}")):
            for index, geometry in enumerate(devices(netlist, model)):
                sizes = " ".join(f"{key}={value}" for key, value in geometry.items())
                lines.append(f"x{model[-4]}{index}_{tag} y_{tag} a_{tag} {rail} {rail} {model} {sizes}")
    sources = {"!A": ("vvdd_low", "vy_low", "va_low"), "A": ("vvdd_high", "vy_high", "va_high")}
    names = [f"{source}#branch" for group in sources.values() for source in group]
    lines += [".control", "op", f"print {' '.join(names)}", ".endc"]
    currents = spice("ug_inv_1 devices alone, both input states", lines, names, "leakage")

    measured_pw = {}
    for state, (supply, output, gate) in sources.items():
        levels = {supply: vdd, output: vdd * (state == "!A"), gate: vdd * (state == "A")}
        measured_pw[state] = -sum(volts * currents[f"{source}#branch"] for source, volts in levels.items()) * 1e12
    print("leakage pW, lone devices against the Liberty:",
          {state: (round(measured_pw[state], 3), liberty_pw.get(state)) for state in sources})

    assert set(liberty_pw) == set(sources)
    for state, other in (("!A", "A"), ("A", "!A")):
        assert abs(measured_pw[state] - liberty_pw[state]) <= TOLERANCE * liberty_pw[state]
        assert abs(measured_pw[state] - liberty_pw[other]) > TOLERANCE * liberty_pw[other]
