# ----------------------------------------------------------------------------
# conftest.py    Shared pytest settings and fixtures
# ----------------------------------------------------------------------------

import os
import stat

import pytest

from lekvane import spice

def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: starts ngspice with the kit's models (about 1 s a start)")


@pytest.fixture
def kit(tmp_path):
    """A kit root whose model library has every corner section and no models."""
    models = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* models\n" + "".join(f".lib {corner}\n.endl {corner}\n"
                                             for corner in spice.CORNERS))
    return tmp_path / "pdk"


@pytest.fixture
def tool(tmp_path, monkeypatch):
    """Puts a script of the given name first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(name: str, script: str):
        path = folder / name
        path.write_text(script)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        return path

    return install
