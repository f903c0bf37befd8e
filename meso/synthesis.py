import argparse
import json
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "synthesis" / "logic.toml"
WORK = ROOT / "build" / "synthesis"
SCRIPTS = ("default", "buffered")


class SynthesisError(Exception):
    pass


@dataclass
class Case:
    module: str
    script: str
    required: list[str]
    allowed: list[str]
    listed: str | None = None


@dataclass
class Plan:
    netlist: Path
    constraints: Path
    delay_ps: int
    cases: list[Case]


@dataclass
class Outcome:
    liberty: Path
    case: Case
    cells: dict[str, int]

    @property
    def missing(self) -> list[str]:
        return [name for name in self.case.required if not self.cells.get(name)]

    @property
    def extra(self) -> list[str]:
        return sorted(name for name in self.cells if name not in self.case.allowed)

    @property
    def passed(self) -> bool:
        return not self.missing and not self.extra

    @property
    def failed(self) -> bool:
        return self.passed == (self.case.listed is not None)

    def line(self) -> str:
        used = ", ".join(f"{name} {count}" for name, count in sorted(self.cells.items())) or "no cells"
        text = f"{self.liberty.name} {self.case.module} {self.case.script}: {used}"
        if self.missing:
            text += f"; {', '.join(self.missing)} not used"
        if self.extra:
            text += f"; {', '.join(self.extra)} not allowed here"
        if self.case.listed is None:
            return ("" if self.passed else "MISS ") + text
        if self.passed:
            return f"LISTED MISS NOW PASSES {text}; take it off the list ({self.case.listed})"
        return f"LISTED MISS {text} ({self.case.listed})"


# CASES

def names(entry: dict, key: str, where: str) -> list[str]:
    value = entry.get(key, [])
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        raise SynthesisError(f"{where}: {key} is not a list of cell names")
    return value


def read_plan(path: Path) -> Plan:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SynthesisError(f"{path}: unreadable case list ({error})") from error
    folder = path.parent
    try:
        netlist = folder / data["netlist"]
        constraints = folder / data["constraints"]
        delay_ps = data["delay_ps"]
        entries = data["case"]
    except KeyError as error:
        raise SynthesisError(f"{path}: no {error.args[0]}") from error
    for needed in (netlist, constraints):
        if not needed.is_file():
            raise SynthesisError(f"{path}: {needed} is missing")
    if not isinstance(delay_ps, int) or delay_ps <= 0:
        raise SynthesisError(f"{path}: delay_ps is not a positive whole number")
    if not isinstance(entries, list) or not entries:
        raise SynthesisError(f"{path}: no [[case]] entries")

    cases = []
    for number, entry in enumerate(entries, 1):
        where = f"{path.name} case {number}"
        module, script, listed = entry.get("module"), entry.get("script"), entry.get("listed")
        if not isinstance(module, str) or not module:
            raise SynthesisError(f"{where}: no module")
        if script not in SCRIPTS:
            raise SynthesisError(f"{where}: script {script!r} is not one of {', '.join(SCRIPTS)}")
        if listed is not None and (not isinstance(listed, str) or not listed):
            raise SynthesisError(f"{where}: listed must name the pending row")
        required, allowed = names(entry, "required", where), names(entry, "allowed", where)
        outside = [name for name in required if name not in allowed]
        if outside:
            raise SynthesisError(f"{where}: required cell {outside[0]} is not allowed")
        cases.append(Case(module, script, required, allowed, listed))
    return Plan(netlist, constraints, delay_ps, cases)


# RUNS

def script(liberty: Path, plan: Plan, case: Case) -> str:
    mapping = f"abc -liberty {liberty}"
    if case.script == "buffered":
        # ABC buffers and resizes only when it is given constraints.
        mapping += f" -constr {plan.constraints} -D {plan.delay_ps}"
    return "\n".join([
        f"read_verilog {plan.netlist}",
        f"synth -top {case.module}",
        mapping,
        "opt_clean",
        "tee -q -o stat.json stat -json",
        "",
    ])


def last_error(log: str) -> str:
    errors = [line.strip() for line in log.splitlines() if line.startswith("ERROR")]
    return errors[-1] if errors else "no ERROR line"


def synthesise(liberty: Path, plan: Plan, case: Case, folder: Path) -> dict[str, int]:
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthesisError("yosys is not on PATH")
    if not liberty.is_file():
        raise SynthesisError(f"{liberty}: no such Liberty file")

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.ys").write_text(script(liberty.resolve(), plan, case))

    # ABC's scratch files and Yosys' converted library go to the run folder, not a shared /tmp.
    environment = dict(os.environ, TMPDIR=str(folder))
    run = subprocess.run([yosys, "-s", "run.ys", "-l", "yosys.log"], cwd=folder, env=environment,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0:
        status = f"signal {-run.returncode}" if run.returncode < 0 else f"exit {run.returncode}"
        raise SynthesisError(f"{liberty}: Yosys with ABC stopped on module {case.module} ({status}, {last_error(log)})")

    try:
        modules = json.loads((folder / "stat.json").read_text())["modules"]
        counts = modules[f"\\{case.module}"]["num_cells_by_type"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise SynthesisError(f"{liberty}: no cell count for module {case.module} in {folder / 'stat.json'} ({error})") from error
    if not isinstance(counts, dict) or not all(isinstance(count, int) for count in counts.values()):
        raise SynthesisError(f"{liberty}: garbled cell count for module {case.module}")
    return {name: count for name, count in counts.items() if count}


def check(liberties: list[Path], plan: Plan, work: Path) -> list[Outcome]:
    outcomes = []
    for liberty in liberties:
        for case in plan.cases:
            folder = work / liberty.stem / f"{case.module}_{case.script}"
            outcomes.append(Outcome(liberty, case, synthesise(liberty, plan, case, folder)))
    return outcomes


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m meso.synthesis")
    parser.add_argument("liberty", type=Path, nargs="+")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--work", type=Path, default=WORK)
    options = parser.parse_args(arguments)
    try:
        outcomes = check(options.liberty, read_plan(options.cases), options.work)
    except SynthesisError as error:
        print(f"synthesis: ERROR {error}")
        return 2

    for outcome in outcomes:
        print(outcome.line())
    failed = [outcome for outcome in outcomes if outcome.failed]
    listed = [outcome for outcome in outcomes if outcome.case.listed and not outcome.passed]
    print(f"synthesis: {len(outcomes)} runs on {len(options.liberty)} Liberty files, "
          f"{len(failed)} failed, {len(listed)} listed misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
