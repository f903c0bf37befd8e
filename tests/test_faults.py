import subprocess
import tomllib

import pytest

from meso.template import ROOT

CONFIG = tomllib.loads((ROOT / "signoff" / "meso.toml").read_text())
PATCHES = [fault["patch"] for fault in CONFIG.get("fault", []) if "patch" in fault]


def test_every_fault_has_a_patch():
    assert PATCHES, "signoff/meso.toml plants no fault"


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_says_it_is_deliberate(patch):
    head = (ROOT / patch).read_text().splitlines()[0].lower()
    assert "deliberate test bug" in head


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_applies_to_the_sources(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(ROOT / patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_broken_patch_is_refused(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text("Deliberate test bug: a hunk that matches nothing.\n\n--- a/cells/LSUP_X1/layout.py\n"
                      "+++ b/cells/LSUP_X1/layout.py\n@@ -1,1 +1,1 @@\n-no such line in the recipe\n+nokit\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(broken)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
