"""Planted fault patches"""

import subprocess

import pytest

from quvana import paths

PATCHES = sorted((paths.ROOT / "tests" / "faults").glob("*.patch"))


def test_every_configured_fault_has_its_patch():
    print("checking the faults of signoff/asap7_ci.toml against tests/faults")
    text = (paths.SIGNOFF / "asap7_ci.toml").read_text()
    named = {line.split('"')[1] for line in text.splitlines() if line.startswith("patch = ")}
    assert named == {str(path.relative_to(paths.ROOT)) for path in PATCHES}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_a_fault_patch_applies_to_the_tree_and_says_what_it_is(patch):
    print(f"applying {patch.name} to the tree without writing")
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug:")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--force", "-d", str(paths.ROOT), "-i", str(patch)],
                            capture_output=True, text=True, check=False)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "fuzz" not in result.stdout
