import os
import shutil
import subprocess
from pathlib import Path

from meso.device import DEVICE_DIR, TIMEOUT, BuildError, Device
from meso.template import kit_root

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
KEPT = ("1/0", "5/0", "6/0", "8/0", "14/0", "31/0", "44/0")

SCRIPT = """import pya
ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell(top_name)
device = ly.create_cell(pcell, "SG13_dev", {"w": w, "l": l, "ng": ng})
if device is None:
    raise SystemExit("SG13_dev has no PCell " + pcell)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
kept = set(keep.split(","))
for index in ly.layer_indexes():
    info = ly.get_info(index)
    if f"{info.layer}/{info.datatype}" not in kept:
        ly.clear_layer(index)
ly.write(out)
"""


def draw_pcell(cell: str, device: Device, path: Path) -> None:
    if device.model not in PCELLS:
        raise BuildError(f"{cell}: device {device.name} has no SG13_dev PCell for {device.model}")
    if shutil.which("klayout") is None:
        raise BuildError(f"{cell}: klayout is not on PATH")
    work = DEVICE_DIR / f"pcell_{cell}"
    work.mkdir(parents=True, exist_ok=True)
    script = work / "device.py"
    script.write_text(SCRIPT)
    partial = work / f"{device.key()}.gds"
    partial.unlink(missing_ok=True)
    values = {
        "top_name": device.key(),
        "pcell": PCELLS[device.model],
        "w": f"{device.w}u",
        "l": f"{device.l}u",
        "ng": str(device.nf),
        "keep": ",".join(KEPT),
        "out": str(partial),
    }
    command = ["klayout", "-zz"]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_root() / "libs.tech/klayout"))
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT,
                                env=environment, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"{cell}: KLayout did not draw {device.name} in {TIMEOUT} s") from error
    (work / "klayout.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not partial.is_file() or partial.stat().st_size == 0:
        raise BuildError(f"{cell}: the SG13_dev PCell wrote no GDS for device {device.name}, see {work / 'klayout.log'}")
    partial.replace(path)
