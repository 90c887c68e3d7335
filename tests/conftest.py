"""Shared fixtures"""

import pytest

from quvana.model import parameters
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
