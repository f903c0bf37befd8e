import re

import pytest

from conftest import CASES, RECIPES
from meso import build
from meso.device import Device
from meso.template import ROOT

SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}  # to um; a bare CDL length is in metres
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-z]*)")
TOLERANCE = 0.0005


def length(text: str, where: str) -> float:
    found = NUMBER.fullmatch(text.lower())
    if not found or found.group(2) not in SCALE:
        raise ValueError(f"{where}: cannot read length {text!r}")
    return round(float(found.group(1)) * SCALE[found.group(2)], 6)


def lines(path):
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def schematic_devices(path, cell: str) -> dict[str, tuple[str, float, float]]:
    """MOS devices of one subcircuit as name: (model, total w, l), lengths in um."""
    devices, inside, seen = {}, False, False
    for line in lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
            seen |= inside
        elif keyword == ".ENDS":
            inside = False
        elif inside and keyword.startswith("M"):
            name = words[0]
            positional = [word for word in words if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if len(positional) != 6:
                raise ValueError(f"{path.name}: {name} needs four nets and a model")
            for key in ("w", "l"):
                if key not in values:
                    raise ValueError(f"{path.name}: {name} has no {key}=")
            where = f"{path.name}: {name}"
            multiplier = int(values.get("m", "1"))
            devices[name] = (positional[5], round(length(values["w"], where) * multiplier, 6), length(values["l"], where))
    if not seen:
        raise ValueError(f"{path.name} has no subcircuit {cell}")
    return devices


def differences(recipe: list[Device], schematic: dict) -> list[str]:
    drawn = {}
    for device in recipe:
        # A recipe device named A+B+C is one Activ holding the schematic's A, B and C. Each takes the
        # fingers its schematic width asks for where they add up, and as many fingers each otherwise.
        parts = device.name.split("+")
        finger = device.w / device.nf
        counts = None
        if len(parts) > 1 and all(part in schematic for part in parts):
            counts = [max(1, round(schematic[part][1] / finger)) for part in parts]
            if sum(counts) != device.nf:
                counts = None
        if counts is None:
            if device.nf % len(parts):
                raise ValueError(f"{device.name} has {device.nf} fingers for {len(parts)} devices")
            counts = [device.nf // len(parts)] * len(parts)
        for part, count in zip(parts, counts):
            drawn[part] = (device.model, round(finger * count, 6), device.l)
    found = [f"{name} is in the schematic only" for name in sorted(schematic.keys() - drawn.keys())]
    found += [f"{name} is in the recipe only" for name in sorted(drawn.keys() - schematic.keys())]
    for name in sorted(drawn.keys() & schematic.keys()):
        (model, width, gate), (cdl_model, cdl_width, cdl_gate) = drawn[name], schematic[name]
        if model != cdl_model:
            found.append(f"{name} model {model} in the recipe, {cdl_model} in the schematic")
        if abs(width - cdl_width) > TOLERANCE:
            found.append(f"{name} w {width} in the recipe, {cdl_width} in the schematic")
        if abs(gate - cdl_gate) > TOLERANCE:
            found.append(f"{name} l {gate} in the recipe, {cdl_gate} in the schematic")
    return found


# CELLS

@pytest.mark.parametrize("name", RECIPES)
def test_recipe_devices_match_schematic(name):
    schematic = schematic_devices(ROOT / "cells" / name / f"{name}.cdl", name)
    assert differences(build.recipe(name).DEVICES, schematic) == []


@pytest.mark.parametrize("name", build.CELLS)
def test_listed_cell_schematic_reads(name):
    schematic_devices(ROOT / "cells" / name / f"{name}.cdl", name)


# PARSER

def test_lengths_in_every_unit():
    devices = schematic_devices(CASES / "cdl" / "units.cdl", "UNITS_X1")
    assert devices == {
        "MN0": ("sg13_lv_nmos", 0.54, 0.13),
        "MP0": ("sg13_lv_pmos", 0.8, 0.13),
        "MN1": ("sg13_hv_nmos", 6.0, 0.45),
        "MP1": ("sg13_hv_pmos", 0.6, 0.45),
    }


@pytest.mark.parametrize("case, cell, message", [
    ("no_width.cdl", "NOWIDTH_X1", "MN0 has no w="),
    ("bad_unit.cdl", "BADUNIT_X1", "cannot read length '0.54q'"),
    ("short_line.cdl", "SHORTLINE_X1", "MN0 needs four nets and a model"),
    ("units.cdl", "NOKIT_X1", "has no subcircuit NOKIT_X1"),
])
def test_garbled_schematic_fails(case, cell, message):
    with pytest.raises(ValueError, match=message):
        schematic_devices(CASES / "cdl" / case, cell)


def test_missing_schematic_fails():
    with pytest.raises(FileNotFoundError):
        schematic_devices(CASES / "cdl" / "NOKIT_X1.cdl", "NOKIT_X1")


# COMPARISON

SCHEMATIC = {"MN0": ("sg13_lv_nmos", 0.54, 0.13), "MP0": ("sg13_lv_pmos", 0.80, 0.13)}


def inverter(nmos_width=0.54, nmos_length=0.13, nmos_model="sg13_lv_nmos", pmos_name="MP0"):
    return [
        Device("MN0", nmos_model, w=nmos_width, l=nmos_length),
        Device(pmos_name, "sg13_lv_pmos", w=0.80, l=0.13),
    ]


def test_same_devices_agree():
    assert differences(inverter(), SCHEMATIC) == []
    assert differences(inverter(nmos_width=0.5404), SCHEMATIC) == []


@pytest.mark.parametrize("recipe, expected", [
    (inverter(nmos_width=0.541), ["MN0 w 0.541 in the recipe, 0.54 in the schematic"]),
    (inverter(nmos_width=0.535), ["MN0 w 0.535 in the recipe, 0.54 in the schematic"]),
    (inverter(nmos_length=0.131), ["MN0 l 0.131 in the recipe, 0.13 in the schematic"]),
    (inverter(nmos_model="sg13_hv_nmos"), ["MN0 model sg13_hv_nmos in the recipe, sg13_lv_nmos in the schematic"]),
    (inverter(pmos_name="MP9"), ["MP0 is in the schematic only", "MP9 is in the recipe only"]),
    (inverter()[:1], ["MP0 is in the schematic only"]),
])
def test_differences_are_reported(recipe, expected):
    assert differences(recipe, SCHEMATIC) == expected


def test_merged_recipe_device_splits_into_fingers():
    merged = [Device("MP2+MP5", "sg13_hv_pmos", w=0.60, l=0.45, nf=2)]
    schematic = {"MP2": ("sg13_hv_pmos", 0.30, 0.45), "MP5": ("sg13_hv_pmos", 0.30, 0.45)}
    assert differences(merged, schematic) == []
    schematic["MP5"] = ("sg13_hv_pmos", 0.35, 0.45)
    assert differences(merged, schematic) == ["MP5 w 0.3 in the recipe, 0.35 in the schematic"]


def test_merged_device_with_two_fingers_each_splits():
    merged = [Device("MN2+MN1", "sg13_hv_nmos", w=12.0, l=0.45, nf=4)]
    schematic = {"MN2": ("sg13_hv_nmos", 6.0, 0.45), "MN1": ("sg13_hv_nmos", 6.0, 0.45)}
    assert differences(merged, schematic) == []
    schematic["MN1"] = ("sg13_hv_nmos", 3.0, 0.45)
    assert differences(merged, schematic) == ["MN1 w 6.0 in the recipe, 3.0 in the schematic"]


def test_merged_device_with_unequal_stages_splits():
    merged = [Device("MN0+MN1", "sg13_lv_nmos", w=5.1, l=0.13, nf=6)]
    schematic = {"MN0": ("sg13_lv_nmos", 1.7, 0.13), "MN1": ("sg13_lv_nmos", 3.4, 0.13)}
    assert differences(merged, schematic) == []
    schematic["MN1"] = ("sg13_lv_nmos", 3.6, 0.13)
    assert differences(merged, schematic) == ["MN1 w 3.4 in the recipe, 3.6 in the schematic"]


def test_merged_device_with_wrong_finger_count_fails():
    with pytest.raises(ValueError, match="MP2\\+MP5 has 3 fingers for 2 devices"):
        differences([Device("MP2+MP5", "sg13_hv_pmos", w=0.90, l=0.45, nf=3)], {})
