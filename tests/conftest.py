import tempfile

import pytest


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """Keep the work folders that a failed run leaves behind inside tmp_path."""
    folder = tmp_path / "scratch"
    folder.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(folder))
    return folder
