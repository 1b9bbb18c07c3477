"""Written libraries for the tests that run after the bench"""

import os
from pathlib import Path

import pytest

from hazewatch import config as configuration

ROOT = Path(__file__).resolve().parent.parent.parent


@pytest.fixture(scope="session")
def written_libraries() -> dict[str, Path]:
    """The library of every configured corner, from HAZEWATCH_BUILD or the repository's build folder.

    A missing library fails the test that asks for it, since these tests exist to check what the
    bench wrote.
    """
    settings = configuration.load(ROOT / "hazewatch.toml")
    build = Path(os.environ["HAZEWATCH_BUILD"]) if os.environ.get("HAZEWATCH_BUILD") else settings.build
    libraries = {corner.name: build / "liberty" / f"{corner.name}.lib" for corner in settings.corners}
    missing = [str(path) for path in libraries.values() if not path.is_file()]
    if missing:
        pytest.fail(f"written libraries are missing: {', '.join(missing)}; run make bench first")
    print(f"written libraries: {', '.join(str(path) for path in libraries.values())}")
    return libraries


@pytest.fixture(scope="session")
def written_cells() -> list[str]:
    return configuration.load(ROOT / "hazewatch.toml").cells
