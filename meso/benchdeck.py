import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

SECTIONS = ("tt", "ss", "ff", "sf", "fs")
MOS_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib")
HV_PMOS = "sg13_hv_pmos"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
PROBLEM = re.compile(r"\s*(warning|error)\b", re.I)


class BenchError(Exception):
    pass


# MODEL SECTIONS
def with_section(header: str, section: str) -> str:
    if section not in SECTIONS:
        raise BenchError(f"unknown MOS section {section!r}, expected one of {', '.join(SECTIONS)}")
    plain = {f"mos_{known}" for known in SECTIONS}
    lines = header.splitlines()
    found = dict.fromkeys(MOS_LIBS, 0)
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".lib" or Path(words[1]).name not in MOS_LIBS:
            continue

        # Only plain sections are swapped, because a mismatch or statistical one would quietly lose its spread
        if len(words) != 3 or words[2].lower() not in plain:
            raise BenchError(f"header line {number} names no plain MOS section: {line.strip()!r}")
        found[Path(words[1]).name] += 1
        lines[number - 1] = f"{words[0]} {words[1]} mos_{section}"

    for name, count in found.items():
        if count != 1:
            raise BenchError(f"the header has {count} .lib lines for {name}, expected one")
    return "\n".join(lines) + "\n"


# THRESHOLD SHIFT
def shifted_gates(netlist: str, shift_v: float) -> str:
    if not math.isfinite(shift_v) or shift_v <= 0:
        raise BenchError(f"the gate shift must be a positive voltage, not {shift_v}")
    taken = {word.lower() for line in netlist.splitlines() for word in line.split()}
    lines, shifted = [], 0
    for number, line in enumerate(netlist.splitlines(), start=1):
        words = line.split()
        if words and words[0].startswith("+"):
            raise BenchError(f"netlist line {number} continues the line above, which is not read: {line.strip()!r}")
        if not words or words[0].startswith("*") or HV_PMOS not in (word.lower() for word in words):
            lines.append(line)
            continue

        readable = (len(words) >= 6 and words[0][0].lower() in "xm" and words[5].lower() == HV_PMOS
                    and not any("=" in node for node in words[1:5])
                    and all(re.fullmatch(r"\w+=\S+", setting) for setting in words[6:]))
        if not readable:
            raise BenchError(f"netlist line {number} is no hv PMOS that can be read: {line.strip()!r}")
        device, drain, gate, source, bulk, model, *settings = words
        inner, supply = f"gate_{device}", f"Vgate_{device}"
        if inner.lower() in taken or supply.lower() in taken:
            raise BenchError(f"netlist line {number}: {inner} or {supply} is already a name in the netlist")

        # The inner gate sits above the outer one, so |Vgs| of the PMOS falls by the shift
        lines.append(" ".join([device, drain, inner, source, bulk, model, *settings]))
        lines.append(f"{supply} {inner} {gate} {shift_v:g}")
        shifted += 1

    if not shifted:
        raise BenchError(f"the netlist has no {HV_PMOS}")
    return "\n".join(lines) + "\n"


# RUNS
def run_deck(bench: str, header: str, netlist: Path) -> str:
    lines = bench.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError("the deck has no title line")
    return "\n".join([lines[0], header.rstrip("\n"), f".include {netlist}", *lines[1:]]) + "\n"


def figures(text: str) -> list[tuple[str, str]]:
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"ngspice printed {name} as {value!r}, not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"ngspice printed {name} as {value}")
        found.append((name, value))
    if not found:
        raise BenchError("ngspice printed no figure")
    return found


def simulate(deck: str, folder: Path) -> list[tuple[str, str]]:
    path = folder / "run.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                env=environment, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")

    # ngspice drops a line it can't read with a warning and goes on without it
    for line in log.splitlines():
        if PROBLEM.match(line):
            raise BenchError(f"ngspice says {line.strip()!r}, see {folder / 'run.log'}")
    return figures(result.stdout)


def setting(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set, so the command runs under signoff sim or signoff run only")
    return Path(value)


def read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error


def run(deck: Path, section: str | None = None, shift_v: float | None = None) -> list[tuple[str, str]]:
    header_path, netlist, folder = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), setting("SIGNOFF_DIR")
    bench, header = read(deck), read(header_path)
    if section is not None:
        header = with_section(header, section)
    if shift_v is not None:
        shifted = folder / "shifted.spice"
        shifted.write_text(shifted_gates(read(netlist), shift_v))
        netlist = shifted
    return simulate(run_deck(bench, header, netlist.resolve()), folder)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meso.benchdeck")
    commands = parser.add_subparsers(dest="command", required=True)
    section = commands.add_parser("section", help="run a deck with both MOS model sections set to one")
    section.add_argument("section", help=" ".join(SECTIONS))
    section.add_argument("deck", type=Path)
    margin = commands.add_parser("margin", help="run a deck with every hv PMOS gate behind a series source")
    margin.add_argument("shift_v", type=float, help="volts added to each hv PMOS gate")
    margin.add_argument("deck", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "section":
            found = run(args.deck, section=args.section)
        else:
            found = run(args.deck, shift_v=args.shift_v)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
