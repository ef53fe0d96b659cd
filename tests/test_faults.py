"""Planted faults"""

import shutil
import subprocess
import tomllib

import pytest

from skitile import ROOT

FAULTS = tomllib.loads((ROOT / "signoff" / "skitile.toml").read_text()).get("fault", [])


def test_every_fault_names_a_patch():
    assert FAULTS, "signoff/skitile.toml lists no [[fault]]"
    for fault in FAULTS:
        assert (ROOT / fault["patch"]).is_file(), f"{fault['name']}: no patch at {fault['patch']}"


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_applies_to_the_tree(fault, tmp_path):
    """The patch applies, without fuzz or offset, to the files as committed, and says first that it is a deliberate test bug."""
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    changed = {line.split()[1].removeprefix("b/") for line in patch.read_text().splitlines() if line.startswith("+++ ")}
    assert changed and changed <= set(listed), f"{fault['name']}: the patch changes files outside the tree: {changed - set(listed)}"
    for name in changed:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "offset" not in done.stdout and "fuzz" not in done.stdout


def test_stale_patch_fails(tmp_path):
    """A patch whose context no longer matches the file is refused."""
    (tmp_path / "a.py").write_text("first\nsecond\nthird\n")
    (tmp_path / "stale.patch").write_text("--- a/a.py\n+++ b/a.py\n@@ -1,3 +1,4 @@\n first\n-other\n+changed\n third\n")
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "--dry-run", "-i", "stale.patch"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
