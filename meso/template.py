import json
import os
import re
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARDENING = ROOT / "rules" / "hardening.toml"
TRACKS = ROOT / "block" / "tracks.tcl"

SITE = "meso_site"
SITE_WIDTH = 0.48
ROW_HEIGHT = 5.04
RAIL_WIDTH = 0.44
SUPPLY_PIN_WIDTH = 0.26
SUPPLY_PIN_INSET = 0.36
NWELL_START = 2.52
DBU = 0.001
PIN_ARM_TRACKS = (5, 6)     # Metal1 tracks of the row on which pin arms may reach a cell edge
DIRECTIONS = {"Metal1": "horizontal", "Metal2": "vertical", "Metal3": "horizontal", "Metal4": "vertical"}


class RuleError(Exception):
    pass


def kit_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def kit_rule_file() -> Path:
    return kit_root() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_layer_file() -> Path:
    return kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"


@cache
def kit_rules() -> dict:
    path = kit_rule_file()
    if not path.is_file():
        raise RuleError(f"kit rule values not found at {path}")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"unreadable kit rule values in {path}: {error}") from error


def kit_rule_docs() -> list[Path]:
    folder = kit_root() / "libs.tech/klayout/tech/drc/docs"
    return [folder / "main_rules.md", folder / "extra_rules.md"]


@cache
def kit_documented_rules() -> dict:
    """Rule values from the kit's rule tables, for rules its value file leaves out (M2.c1)."""
    found = {}
    for path in kit_rule_docs():
        if not path.is_file():
            raise RuleError(f"kit rule table not found at {path}")
        for line in path.read_text().splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 3 or not re.fullmatch(r"[A-Za-z0-9]+\.[A-Za-z0-9.]+", cells[0]):
                continue
            try:
                found[cells[0]] = float(cells[-1])
            except ValueError:
                continue
    return found


@cache
def hardening_rules() -> dict:
    if not HARDENING.is_file():
        raise RuleError(f"hardening rule table not found at {HARDENING}")
    try:
        with HARDENING.open("rb") as stream:
            table = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"unreadable hardening rule table {HARDENING}: {error}") from error
    for name, entry in table.items():
        for key in ("value", "kit", "reason"):
            if key not in entry:
                raise RuleError(f"hardening rule {name} has no {key}")
    return table


def rule(name: str) -> float:
    """Value of a kit rule (Act.b) or a hardening rule (HG.e), in um."""
    if name[:2] in ("HW", "HG", "HL"):
        table = hardening_rules()
        if name not in table:
            raise RuleError(f"rule {name} is missing from {HARDENING.name}")
        value = table[name]["value"]
    else:
        key = name.replace(".", "_")
        rules = kit_rules()
        if key in rules:
            value = rules[key]
        elif name in kit_documented_rules():
            value = kit_documented_rules()[name]
        else:
            raise RuleError(f"kit rule {name} is missing from {kit_rule_file().name} and the kit's rule tables")
    if not isinstance(value, (int, float)):
        raise RuleError(f"rule {name} has no length value ({value!r})")
    return float(value)


def nm(value: float) -> int:
    """Length in database units, on the kit's 5 nm grid."""
    grid = round(rule("grid") / DBU)
    units = round(value / DBU)
    if units % grid:
        raise RuleError(f"{value} um is off the {grid} nm grid")
    return units


def snap(value: float) -> float:
    grid = round(rule("grid") / DBU)
    return round(round(value / DBU) / grid) * grid * DBU


def snap_up(value: float) -> float:
    grid = rule("grid")
    steps = -(-round(value / DBU) // round(grid / DBU))
    return steps * grid


@cache
def kit_layers() -> dict[str, tuple[int, int]]:
    path = kit_layer_file()
    if not path.is_file():
        raise RuleError(f"kit layer properties not found at {path}")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        found = re.match(r"(\d+)/(\d+)", source)
        if found:
            layers[name] = (int(found.group(1)), int(found.group(2)))
    return layers


def layer(name: str) -> tuple[int, int]:
    """Layer and datatype of a kit layer, as 'Metal1' or 'Metal1.pin'."""
    full = name if "." in name else f"{name}.drawing"
    layers = kit_layers()
    if full not in layers:
        raise RuleError(f"layer {full} is not in the kit's layer table")
    return layers[full]


@dataclass(frozen=True)
class Track:
    layer: str
    direction: str
    pitch: float
    offset: float


@cache
def tracks() -> dict[str, Track]:
    if not TRACKS.is_file():
        raise RuleError(f"track file not found at {TRACKS}")
    found = {}
    for line in TRACKS.read_text().splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "make_tracks":
            continue
        options = dict(zip(words[2::2], words[3::2]))
        name = words[1]
        horizontal = DIRECTIONS.get(name) == "horizontal"
        key = "-y" if horizontal else "-x"
        try:
            found[name] = Track(name, DIRECTIONS.get(name, "vertical"), float(options[f"{key}_pitch"]), float(options[f"{key}_offset"]))
        except (KeyError, ValueError) as error:
            raise RuleError(f"unreadable track line in {TRACKS.name}: {line.strip()}") from error
    for name in ("Metal1", "Metal2"):
        if name not in found:
            raise RuleError(f"{TRACKS.name} has no {name} tracks")
    return found


def track(name: str, index: int) -> float:
    """Centre line of a routing track, counted from the cell origin."""
    found = tracks()[name]
    return round(found.offset + index * found.pitch, 3)


def nearest_track(name: str, position: float) -> float:
    """Routing track closest to a position, the lower one on a tie."""
    found = tracks()[name]
    index = -(-round((position - found.offset) / found.pitch - 0.5, 6) // 1)
    return track(name, int(index))


@dataclass(frozen=True)
class Profile:
    """Edge profile and ring strips of one row, in um, row origin at its VSS edge."""

    tap: float
    ptap_inner: float
    ntap_inner: float
    nwell_bottom: float
    nwell_beyond: float

    @property
    def half_tap(self) -> float:
        return self.tap / 2

    @property
    def ptap_inner_top(self) -> float:
        return self.ptap_inner + self.tap

    @property
    def ntap_inner_top(self) -> float:
        return self.ntap_inner + self.tap


@cache
def profile() -> Profile:
    """Ring strips placed as close to the well edge as the rules allow."""
    tap = rule("HG.a")
    ptap_top = NWELL_START - rule("NW.f")
    ntap_bottom = NWELL_START + rule("HG.e")
    return Profile(
        tap=tap,
        ptap_inner=snap_up(ptap_top - tap),
        ntap_inner=snap_up(ntap_bottom),
        nwell_bottom=NWELL_START,
        nwell_beyond=tap / 2 + rule("HG.e"),
    )


def edge_metal1_half() -> float:
    """How far the Metal1 over an edge strip's contacts reaches past the cell's side edge."""
    return rule("Cnt.a") / 2


def check_width(cell: str, drawn: float, needed: float) -> None:
    if drawn + DBU / 2 < needed:
        raise RuleError(f"{cell}: drawn width {drawn:.3f} um is narrower than the {needed:.3f} um its rules need")
