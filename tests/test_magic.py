import pytest

from meso import magic
from meso.device import BuildError, Device

NMOS = Device("MN0", "sg13_lv_nmos", w=0.54, l=0.13)

SILENT = "#!/bin/sh\nexit 0\n"

# Answers every 'gds write' of the script with an empty file.
EMPTY = """#!/bin/sh
for script; do :; done
sed -n 's/^gds write //p' "$script" | while read -r path; do : > "$path"; done
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    def install(text):
        folder = tmp_path / "bin"
        folder.mkdir()
        program = folder / "magic"
        program.write_text(text)
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return install


# DEVICES

def test_unknown_model_names_the_cell(scratch_devices):
    with pytest.raises(BuildError, match="NOKIT_X1: device MX0 names an unknown model nokit_nmos"):
        magic.generate("NOKIT_X1", [NMOS, Device("MX0", "nokit_nmos", w=0.54, l=0.13)])
    assert not list(scratch_devices.glob("*.gds"))


def test_unknown_source_names_the_cell(scratch_devices):
    with pytest.raises(BuildError, match="INV_X1: device MN0 has an unknown source"):
        magic.generate("INV_X1", [Device("MN0", "sg13_lv_nmos", w=0.54, l=0.13, source="nokit")])


@pytest.mark.parametrize("total, fingers, finger", [(0.54, 1, 0.54), (1.68, 2, 0.84), (6.0, 4, 1.5), (2.40, 8, 0.30)])
def test_finger_divides_total_width(total, fingers, finger):
    device = Device("MN1", "sg13_hv_nmos", w=total, l=0.45, nf=fingers)
    assert device.finger == pytest.approx(finger)
    assert device.parameters()["w"] == pytest.approx(finger)
    assert device.parameters()["nf"] == fingers


def test_devices_of_other_size_get_other_keys():
    assert NMOS.key() != Device("MN0", "sg13_lv_nmos", w=0.545, l=0.13).key()
    assert NMOS.key() == Device("MN9", "sg13_lv_nmos", w=0.54, l=0.13).key()


# MAGIC RUNS

def test_magic_writing_nothing_names_the_cell(stand_in, scratch_devices):
    stand_in(SILENT)
    with pytest.raises(BuildError, match="INV_X1: Magic wrote no GDS for device MN0"):
        magic.generate("INV_X1", [NMOS])
    assert not list(scratch_devices.glob("*.gds"))


def test_magic_writing_empty_gds_names_the_cell(stand_in, scratch_devices):
    stand_in(EMPTY)
    with pytest.raises(BuildError, match="INV_X1: Magic wrote no GDS for device MN0"):
        magic.generate("INV_X1", [NMOS])
    assert not list(scratch_devices.glob("*.gds"))


def test_missing_magic_names_the_cell(scratch_devices, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BuildError, match="INV_X1: magic is not on PATH"):
        magic.generate("INV_X1", [NMOS])


def test_magic_writes_a_device(scratch_devices):
    found = magic.generate("INV_X1", [NMOS])
    assert found["MN0"].stat().st_size > 0
    assert found["MN0"].parent == scratch_devices


# PCELL FALLBACK

def test_pcell_draws_the_same_device_as_magic(scratch_devices):
    from meso.draw import Cell
    wanted = Device("MN1", "sg13_hv_nmos", w=6.0, l=0.45, nf=2, gate="none")
    fallback = Device("MN1", "sg13_hv_nmos", w=6.0, l=0.45, nf=2, gate="none", source="pcell")
    magic_gds = magic.generate("LSUP_X1", [wanted])["MN1"]
    pcell_gds = magic.generate("LSUP_X1", [fallback])["MN1"]
    assert magic_gds != pcell_gds
    placed = [Cell("T", 4).place(device, path, 0, 0) for device, path in ((wanted, magic_gds), (fallback, pcell_gds))]
    assert placed[0].activ == placed[1].activ
    assert [gate.x0 for gate in placed[0].gates] == [gate.x0 for gate in placed[1].gates]


def test_pcell_for_an_unknown_model_names_the_cell(scratch_devices):
    from meso.pcell import draw_pcell
    with pytest.raises(BuildError, match="NOKIT_X1: device MX0 has no SG13_dev PCell"):
        draw_pcell("NOKIT_X1", Device("MX0", "nokit_nmos", w=0.54, l=0.13, source="pcell"), scratch_devices / "x.gds")


def test_off_grid_finger_width_fails():
    with pytest.raises(BuildError, match="MN0: 1.0 um over 3 fingers is off the 5 nm grid"):
        Device("MN0", "sg13_lv_nmos", w=1.0, l=0.13, nf=3).finger
