import argparse
import json
import math
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from meso.characterise import FO4_MEASURED, FO4_STAGES, LIMITS, OUT, SLEWS_NS, CharacteriseError, corners
from meso.template import ROOT

PAIRS = (("INV_X1", "sg13g2_inv_1"), ("INV_X4", "sg13g2_inv_4"), ("BUF_X4", "sg13g2_buf_4"),
         ("LSUP_X1", "sg13g2_LevelUp"), ("ISOLO_X1", "sg13g2_nor2b_1"))
# each kit pin with the pin of ours that plays its part; kit cells not listed share our pin names
KIT_PINS = {"sg13g2_nor2b_1": {"A": "ISO", "B_N": "D", "Y": "Y"}}
SLEW_NS = SLEWS_NS[1]
COMMAND = "make compare"
DASH = "—"


class CompareError(Exception):
    pass


# RECORDS
def read_record(folder: Path, cell: str, corner: str) -> dict:
    path = folder / corner / f"{cell}.json"
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"{cell} at {corner}: no record at {path}; run {COMMAND}") from None
    except (OSError, json.JSONDecodeError) as error:
        raise CompareError(f"{cell} at {corner}: cannot read {path}: {error}") from error
    if not isinstance(found, dict):
        raise CompareError(f"{cell} at {corner}: {path} holds no record")
    return found


def slew_index(record: dict, where: str) -> int:
    for index, slew in enumerate(record["slews_ns"]):
        if math.isclose(slew, SLEW_NS, rel_tol=1e-6):
            return index
    raise CompareError(f"{where}: no {SLEW_NS:g} ns input slew in {record['slews_ns']}")


def load_index(record: dict, where: str) -> int:
    count = len(record["loads_pf"])
    if count % 2 == 0:
        raise CompareError(f"{where}: {count} loads, so there is no middle load")
    return count // 2


def check_pair(ours: dict, kit: dict, corner: str) -> None:
    if ours["loads_pf"] != kit["loads_pf"]:
        raise CompareError(f"{ours['cell']} and {kit['cell']} at {corner} were measured at different loads: "
                           f"{ours['loads_pf']} pF and {kit['loads_pf']} pF")

    # the kit's pins named as ours must give the same pins and arcs
    where = f"{ours['cell']} and {kit['cell']} at {corner}"
    names = kit_names(kit)
    if sorted(names) != sorted(kit["pins"]):
        raise CompareError(f"{where}: the pin map names {', '.join(sorted(names))}, "
                           f"the kit record has pins {', '.join(sorted(kit['pins']))}")
    renamed = {names[name]: pin["direction"] for name, pin in kit["pins"].items()}
    if renamed != {name: pin["direction"] for name, pin in ours["pins"].items()}:
        raise CompareError(f"{where}: the kit's pins named as ours are {', '.join(sorted(renamed))}, "
                           f"which differs from {', '.join(sorted(ours['pins']))} in name or direction")
    theirs = sorted((names[arc["from"]], names[arc["to"]], arc["sense"]) for arc in kit["arcs"])
    mine = sorted((arc["from"], arc["to"], arc["sense"]) for arc in ours["arcs"])
    if theirs != mine:
        raise CompareError(f"{where}: the kit's arcs named as ours are {arc_text(theirs)}, ours are {arc_text(mine)}")


def kit_names(record: dict) -> dict[str, str]:
    return KIT_PINS.get(record["cell"], {name: name for name in record["pins"]})


def arc_text(arcs: list[tuple[str, str, str]]) -> str:
    return ", ".join(f"{source} to {target} {sense}" for source, target, sense in arcs)


def collect(folder: Path, corner_names: list[str]) -> dict:
    records = {}
    for corner in corner_names:
        for pair in PAIRS:
            for cell in pair:
                where = f"{cell} at {corner}"
                record = read_record(folder, cell, corner)
                try:
                    if record["corner"]["name"] != corner:
                        raise CompareError(f"{where}: the record is for corner {record['corner']['name']}")
                    slew_index(record, where)
                    load_index(record, where)
                except (KeyError, TypeError) as error:
                    raise CompareError(f"{where}: the record has no usable {error}") from None
                records[(cell, corner)] = record
            try:
                check_pair(records[(pair[0], corner)], records[(pair[1], corner)], corner)
            except (KeyError, TypeError, AttributeError) as error:
                raise CompareError(f"{pair[0]} and {pair[1]} at {corner}: a record has no usable {error}") from None

        # one set of loads per corner in the corner table
        first = records[(PAIRS[0][0], corner)]
        for ours, _ in PAIRS[1:]:
            if records[(ours, corner)]["loads_pf"] != first["loads_pf"]:
                raise CompareError(f"{ours} and {first['cell']} at {corner} were measured at different loads")

    thresholds = {json.dumps(record.get("thresholds"), sort_keys=True) for record in records.values()}
    if len(thresholds) != 1:
        raise CompareError(f"the records were measured with different thresholds: {', '.join(sorted(thresholds))}")
    return records


# FIGURES
def figures(record: dict, corner: str, names: dict[str, str] | None = None) -> dict[str, float]:
    """Headline figures of one record by row label, in the units of the report, with pins named by names."""
    where = f"{record.get('cell')} at {corner}"
    try:
        names = names or {name: name for name in record["pins"]}
        slew, load = slew_index(record, where), load_index(record, where)
        found = {"area": record["area_um2"]}
        for arc in record["arcs"]:
            target = names[arc["to"]]
            prefix = f"{names[arc['from']]} to {target}"
            found[f"delay {prefix}, {target} rising"] = arc["cell_rise"][slew][load] * 1e3
            found[f"delay {prefix}, {target} falling"] = arc["cell_fall"][slew][load] * 1e3
            found[f"transition {prefix}, {target} rising"] = arc["rise_transition"][slew][load] * 1e3
            found[f"transition {prefix}, {target} falling"] = arc["fall_transition"][slew][load] * 1e3
        chain = record.get("fo4")
        if chain is not None:
            (output,) = [name for name, pin in record["pins"].items() if pin["direction"] == "output"]
            found[f"delay in FO4, {names[output]} rising"] = chain["rise_ns"] * 1e3
            found[f"delay in FO4, {names[output]} falling"] = chain["fall_ns"] * 1e3
        for name, pin in record["pins"].items():
            if pin["direction"] == "input":
                found[f"capacitance {names[name]}, rising"] = pin["rise_capacitance_pf"] * 1e3
                found[f"capacitance {names[name]}, falling"] = pin["fall_capacitance_pf"] * 1e3
        for arc in record["arcs"]:
            for supply in arc["rise_energy_pj"]:
                rise = arc["rise_energy_pj"][supply][slew][load]
                fall = arc["fall_energy_pj"][supply][slew][load]
                found[f"energy {names[arc['from']]} to {names[arc['to']]}, {supply}"] = (rise + fall) * 1e3
        for state in record["leakage"]:
            for supply, power in state["power_nw"].items():
                found[f"leakage {supply}, {state_text(state['when'], names)}"] = power
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise CompareError(f"{where}: the record has no usable {error}") from None
    return found


def state_text(when: str, names: dict[str, str]) -> str:
    levels = {names[term.lstrip("!")]: 0 if term.startswith("!") else 1 for term in when.split("&")}
    return ", ".join(f"{name} = {levels[name]}" for name in sorted(levels))


UNITS = {"area": "um²", "delay": "ps", "transition": "ps", "capacitance": "fF", "energy": "fJ", "leakage": "nW"}
ORDER = list(UNITS)


def rows(ours: dict[str, float], kit: dict[str, float]) -> list[str]:
    labels = list(ours) + [label for label in kit if label not in ours]
    return sorted(labels, key=lambda label: ORDER.index(label.split()[0]))


# FORMAT
def number(value: float | None) -> str:
    if value is None:
        return DASH
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def ratio(ours: float | None, kit: float | None) -> str:
    if ours is None or kit is None or ours <= 0 or kit <= 0:
        return DASH
    return number(ours / kit)


def list_table(title: str, header: list[str], body: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def listed(items: list[str]) -> str:
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


# REPORT
def revision() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        # the report itself is left out, so that rewriting it does not mark the tree as changed
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc/kit_comparison.rst"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CompareError(f"cannot name the commit of {ROOT}: {error}") from error
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


def corner_table(records: dict, corner_names: list[str]) -> list[str]:
    first = records[(PAIRS[0][0], corner_names[0])]
    fanouts = first["reference"]["fanouts"]
    header = ["corner", "process", "temperature (°C)", "VDD (V)", "VDDH (V)"]
    header += [f"load, fan-out {fanout} (fF)" for fanout in fanouts]
    body = []
    for corner in corner_names:
        record = records[(PAIRS[0][0], corner)]
        if record["reference"]["fanouts"] != fanouts:
            raise CompareError(f"{record['cell']} at {corner}: fan-outs {record['reference']['fanouts']}, "
                               f"not {fanouts} as at {corner_names[0]}")
        settings = record["corner"]
        body.append([corner, settings["process"], f"{settings['temp']:g}", number(record["voltages"]["VDD"]),
                     number(record["voltages"]["VDDH"]), *(number(load * 1e3) for load in record["loads_pf"])])
    return list_table("Corners", header, body)


def pair_table(ours: dict, kit: dict, corner: str) -> list[str]:
    load = load_index(ours, corner)
    title = (f"{corner}, input slew {SLEW_NS:g} ns, load {number(ours['loads_pf'][load] * 1e3)} fF "
             f"(fan-out {ours['reference']['fanouts'][load]})")
    header = ["figure", "unit", f"{ours['cell']} ({ours['source']})", f"{kit['cell']} ({kit['source']})", "ours / kit"]
    ours_figures, kit_figures = figures(ours, corner), figures(kit, corner, kit_names(kit))
    body = []
    for label in rows(ours_figures, kit_figures):
        mine, theirs = ours_figures.get(label), kit_figures.get(label)
        body.append([label, UNITS[label.split()[0]], number(mine), number(theirs), ratio(mine, theirs)])
    return list_table(title, header, body)


def report(records: dict, corner_names: list[str], run: str) -> str:
    thresholds = next(iter(records.values()))["thresholds"]
    cells = listed([f"{ours} with {kit}" for ours, kit in PAIRS])
    lines = [
        ".. Generated by meso.compare from the characterisation records. Do not edit by hand, "
        f"run {COMMAND} instead.",
        "",
        *heading("Comparison with the kit cells", "="),
        f"We compare {cells}, every cell characterised by meso.characterise on the same testbenches at each "
        f"corner. Delay is measured at {thresholds['delay_pct']:g} % and transitions from "
        f"{thresholds['slew_low_pct']:g} to {thresholds['slew_high_pct']:g} % of the supply of each pin, and the "
        "loads are fan-outs of the input capacitance of INV_X1, given in fF for each corner below. "
        "The delay in FO4 is that of one cell driving four copies of itself, in a chain of such stages "
        f"driven by a ramp of {SLEW_NS:g} ns, taken at stage {FO4_MEASURED} of {FO4_STAGES}.",
        "",
        f"This report was written by ``{COMMAND}`` at {run} from {revision()}.",
        "",
        "Each figure comes from the cell's extracted netlist or, where the column says schematic, from its "
        "schematic without extracted wiring. Energy is the internal energy drawn from each supply for one rising "
        "and one falling output, added together, and excludes the C·V² charged into the load. Leakage is given "
        "for every static input state and supply. Input capacitance is given for a rising and a falling input, with "
        "any other input held at the level that lets the pin switch the output. "
        "The ratio is left out where either figure is zero or negative.",
        "",
        *heading("Corners", "-"),
        *corner_table(records, corner_names),
    ]
    for ours, kit in PAIRS:
        lines += heading(f"{ours} and {kit}", "-")
        renamed = [f"{name} as {ours_name}" for name, ours_name in KIT_PINS.get(kit, {}).items() if name != ours_name]
        if renamed:
            lines += [f"The rows name each pin of {kit} after the pin of {ours} that plays its part: {listed(renamed)}.", ""]
        for corner in corner_names:
            lines += pair_table(records[(ours, corner)], records[(kit, corner)], corner)
    return "\n".join(lines).rstrip() + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meso.compare")
    parser.add_argument("--out", type=Path, required=True, help="reStructuredText report to write")
    parser.add_argument("--records", type=Path, default=OUT, help="characterisation records, one folder per corner")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="file that names the corners")
    args = parser.parse_args(argv)
    run = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    try:
        corner_names = [corner["name"] for corner in corners(args.limits)]
        records = collect(args.records, corner_names)
        text = report(records, corner_names, run)
    except (CompareError, CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
