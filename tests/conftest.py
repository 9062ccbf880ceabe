import shutil
import subprocess

import pytest

from revrail import model_run


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    # each test session compiles its own copy, so it never runs a stale build; without OpenVAF it fails
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH, so the model cannot be compiled")
    path = str(tmp_path_factory.mktemp("model") / "ldo.osdi")
    subprocess.run(["openvaf", model_run.MODEL_SOURCE, "-o", path], check=True, capture_output=True)
    return path
