import os

import pytest


@pytest.fixture
def ngspice_on_path(tmp_path, monkeypatch):
    """Puts a shell script named ngspice first on the path; returns the function that writes it."""

    def install(body):
        bin_dir = tmp_path / "bin"
        bin_dir.mkdir(exist_ok=True)
        script = bin_dir / "ngspice"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")

    return install
