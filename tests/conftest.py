import pytest

from egret.kit import open_kit


@pytest.fixture(scope="session")
def kit():
    return open_kit("ihp-sg13g2")
