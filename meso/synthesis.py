import argparse
import json
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "synthesis" / "logic.toml"
WORK = ROOT / "build" / "synthesis"
SCRIPTS = ("default", "buffered")

# Yosys 0.69 hands ABC "source <scratch>/yosys-abc-XXXXXX/abc.script" at ABC's readline prompt. Without
# a terminal, readline takes an 80 column screen and redraws a longer line from its tail, so the echo
# loses the word "source", Yosys never accepts ABC's completion marker and both wait forever. That line
# stays short in a scratch folder directly under /tmp, and COLUMNS widens readline's screen in any case.
SCRATCH_BASE = Path("/tmp")
SCREEN_COLUMNS = "4096"

# The longest run measured took 0.38 s (buffered fanout on the tt file, 8 cores shared with a
# characterisation run), so a run still going after 30 s is waiting, not working.
YOSYS_LIMIT_S = 30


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
    finished: bool = True

    @property
    def missing(self) -> list[str]:
        return [name for name in self.case.required if not self.cells.get(name)]

    @property
    def extra(self) -> list[str]:
        return sorted(name for name in self.cells if name not in self.case.allowed)

    @property
    def passed(self) -> bool:
        return self.finished and not self.missing and not self.extra

    @property
    def failed(self) -> bool:
        return not self.finished or self.passed == (self.case.listed is not None)

    def line(self) -> str:
        if not self.finished:
            return (f"MISS {self.liberty.name} {self.case.module} {self.case.script}: "
                    f"Yosys did not finish within {YOSYS_LIMIT_S} s and was stopped")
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
    folder = path.resolve().parent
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


def yosys_environment(scratch: Path) -> dict[str, str]:
    return dict(os.environ, TMPDIR=str(scratch), COLUMNS=SCREEN_COLUMNS)


def yosys_run(yosys: str, folder: Path, scratch: Path) -> tuple[int, str] | None:
    """Exit status and output of one Yosys run, or None when it did not finish in time."""
    # Yosys starts ABC as a child, so the whole process group is stopped on a time-out.
    process = subprocess.Popen([yosys, "-s", "run.ys", "-l", "yosys.log"], cwd=folder, env=yosys_environment(scratch),
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=YOSYS_LIMIT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return None
    return process.returncode, stdout + stderr


def synthesise(liberty: Path, plan: Plan, case: Case, folder: Path) -> dict[str, int] | None:
    """Cells of the mapped module, or None when Yosys did not finish."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthesisError("yosys is not on PATH")
    if not liberty.is_file():
        raise SynthesisError(f"{liberty}: no such Liberty file")

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.ys").write_text(script(liberty.resolve(), plan, case))

    try:
        scratch = Path(tempfile.mkdtemp(prefix="meso-abc-", dir=SCRATCH_BASE))
    except OSError as error:
        raise SynthesisError(f"no scratch folder for ABC under {SCRATCH_BASE} ({error})") from error
    try:
        run = yosys_run(yosys, folder, scratch)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if run is None:
        return None
    returncode, log = run
    if returncode != 0:
        status = f"signal {-returncode}" if returncode < 0 else f"exit {returncode}"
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
            cells = synthesise(liberty, plan, case, folder)
            outcomes.append(Outcome(liberty, case, cells or {}, finished=cells is not None))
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
    listed = [outcome for outcome in outcomes if outcome.case.listed and outcome.finished and not outcome.passed]
    print(f"synthesis: {len(outcomes)} runs on {len(options.liberty)} Liberty files, "
          f"{len(failed)} failed, {len(listed)} listed misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
