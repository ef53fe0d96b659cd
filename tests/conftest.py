"""Shared fixtures"""

import pytest

from skitile import build


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell built once into a scratch folder."""
    folder = tmp_path_factory.mktemp("build")
    print(f"building every cell into {folder}")
    assert build.main(["--out", str(folder)]) == 0
    return folder
