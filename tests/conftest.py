import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def built():
    """Path of a built file; a missing one fails the test, since make test follows the build."""
    def path(*parts):
        full = os.path.join(ROOT, "build", *parts)
        if not os.path.isfile(full):
            pytest.fail(f"{full} is not built; run make build first")
        return full
    return path
