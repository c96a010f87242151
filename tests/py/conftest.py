"""Fixtures shared by the Python tests."""

import pytest


@pytest.fixture
def kit(monkeypatch, tmp_path):
    """An empty kit folder under PDK_ROOT, for code that only names the kit's files."""
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path
