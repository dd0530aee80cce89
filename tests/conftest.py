import pytest

from mixer.analysis import conductance


@pytest.fixture(scope="session")
def corners(tmp_path_factory):
    return conductance.sweep_corners(tmp_path_factory.mktemp("conductance"))
