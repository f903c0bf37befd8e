import hashlib
from dataclasses import dataclass

from meso.template import ROOT

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DEVICE_DIR = ROOT / "build" / "devices"
TIMEOUT = 120


class BuildError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor as the schematic names it; w is the total width."""

    name: str
    model: str
    w: float
    l: float
    nf: int = 1
    gate: str = "top"
    source: str = "magic"

    @property
    def finger(self) -> float:
        width = round(self.w / self.nf, 3)
        if round(width * 1000) % 5 or abs(width * self.nf - self.w) > 1e-6:
            raise BuildError(f"device {self.name}: {self.w} um over {self.nf} fingers is off the 5 nm grid")
        return width

    def parameters(self) -> dict[str, object]:
        return {
            "w": self.finger,
            "l": self.l,
            "nf": self.nf,
            "topc": int(self.gate in ("top", "both")),
            "botc": int(self.gate in ("bottom", "both")),
            "viasrc": 0,
            "viadrn": 0,
            "viagate": 0,
            "conn_gates": 0,
            "full_metal": 1,
        }

    def key(self) -> str:
        text = self.model + repr(sorted(self.parameters().items())) + self.source
        return f"{self.model}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"
