# Shared test fixtures

import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put a stand-in ngspice that runs the given shell lines first on PATH."""
    def install(script):
        tools = tmp_path / "tools"
        tools.mkdir(exist_ok=True)
        fake = tools / "ngspice"
        fake.write_text(f"#!/bin/sh\n{script}\n")
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return install
