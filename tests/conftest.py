import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from snipsize import kitfigures, sizes  # noqa: E402


@pytest.fixture(scope="module")
def design():
    return sizes.load(ROOT / "design" / "sizes.toml")


@pytest.fixture(scope="module")
def figures():
    return kitfigures.load(ROOT / "design" / "kit.toml")
