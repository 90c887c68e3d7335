"""Shared fixtures"""

import subprocess

import pytest

from quvana import paths
from quvana.model import agreement, parameters
from tests.model_sweep import TRUE_THRESHOLD, model_sweep


@pytest.fixture(scope="module")
def truth():
    values = parameters.defaults()
    values["vt0"] = TRUE_THRESHOLD
    return values


@pytest.fixture(scope="module")
def sweep(truth):
    print("sweeping the VS model over the bias table at 25 C")
    return model_sweep(truth)


@pytest.fixture(scope="module")
def build_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    saved = paths.BUILD
    paths.BUILD = folder
    yield folder
    paths.BUILD = saved


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The module compiled from the current source, with its own build folder for runs and cache."""
    folder = tmp_path_factory.mktemp("model-build")
    target = folder / "osdi" / "quvana_vs.osdi"
    target.parent.mkdir()
    print("compiling", agreement.VERILOG)
    completed = subprocess.run(
        ["openvaf", "--target_cpu", "generic", str(agreement.VERILOG), "-o", str(target)],
        capture_output=True,
        text=True,
        check=False,
    )
    assert completed.returncode == 0 and target.is_file(), completed.stdout + completed.stderr
    patch = pytest.MonkeyPatch()
    patch.setattr(paths, "BUILD", folder)
    yield target
    patch.undo()
