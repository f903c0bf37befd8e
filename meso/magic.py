import os
import shutil
import subprocess
from pathlib import Path

from meso.device import DEVICE_DIR, MODELS, TIMEOUT, BuildError, Device
from meso.pcell import draw_pcell
from meso.template import kit_root


def magicrc() -> Path:
    return kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"


def script(devices: list[Device], folder: Path) -> str:
    lines = ["drc off", "crashbackups stop"]
    for device in devices:
        values = " ".join(f"{key} {value}" for key, value in device.parameters().items())
        lines += [
            "",
            f"# {device.name}",
            f"load {device.key()} -silent",
            "box 0 0 0 0",
            f"magic::gencell sg13g2::{device.model} {device.key()}_0 {values}",
            f"gds write {folder / device.key()}.gds",
        ]
    lines += ["", "quit -noprompt", ""]
    return "\n".join(lines)


def generate(cell: str, devices: list[Device]) -> dict[str, Path]:
    """Write one GDS per device under build/devices and return them by device name."""
    for device in devices:
        if device.model not in MODELS:
            raise BuildError(f"{cell}: device {device.name} names an unknown model {device.model}")
        if device.source not in ("magic", "pcell"):
            raise BuildError(f"{cell}: device {device.name} has an unknown source {device.source}")
    DEVICE_DIR.mkdir(parents=True, exist_ok=True)
    wanted = {device.key(): device for device in devices if device.source == "magic"}
    missing = [device for key, device in wanted.items() if not (DEVICE_DIR / f"{key}.gds").is_file()]
    if missing:
        run(cell, missing)
    found = {}
    for device in devices:
        path = DEVICE_DIR / f"{device.key()}.gds"
        if device.source == "pcell" and not path.is_file():
            draw_pcell(cell, device, path)
        if not path.is_file() or path.stat().st_size == 0:
            raise BuildError(f"{cell}: no GDS for device {device.name} ({device.model})")
        found[device.name] = path
    return found


def run(cell: str, devices: list[Device]) -> None:
    if shutil.which("magic") is None:
        raise BuildError(f"{cell}: magic is not on PATH")
    work = DEVICE_DIR / f"run_{cell}"
    work.mkdir(parents=True, exist_ok=True)
    partial = work / "partial"
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir()
    tcl = work / "devices.tcl"
    tcl.write_text(script(devices, partial))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)],
            cwd=work, capture_output=True, text=True, timeout=TIMEOUT, env=environment, stdin=subprocess.DEVNULL,
        )
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"{cell}: Magic did not finish in {TIMEOUT} s") from error
    (work / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BuildError(f"{cell}: Magic exited with {result.returncode}, see {work / 'magic.log'}")
    for device in devices:
        written = partial / f"{device.key()}.gds"
        if not written.is_file() or written.stat().st_size == 0:
            raise BuildError(f"{cell}: Magic wrote no GDS for device {device.name} ({device.model}), see {work / 'magic.log'}")
        written.replace(DEVICE_DIR / written.name)
