# ------------------------------------------------------------------------------
# conftest.py    Sized default design shared by the tests
# ------------------------------------------------------------------------------

import fcntl
from pathlib import Path

import pytest

from hastesizer.design import design_text
from hastesizer.gmid import build_tables, table_work
from hastesizer.sizer import size
from hastesizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "humidity_frontend.toml"


@pytest.fixture(scope="session")
def tables():
    """The default specification's tables in build/tables, built there when missing or stale."""
    spec = load_spec(SPEC)
    folder = ROOT / "build" / "tables"
    folder.mkdir(parents=True, exist_ok=True)

    # Every pytest worker asks for the tables; the lock lets one build them while the
    # others wait, since two builds of one table would share its run folder.
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        build_tables(spec.model_library, table_work(spec.limits.corners, spec.crossings,
                                                    spec.topology.device_finger, spec.topology.switch_finger), folder)
    return folder


@pytest.fixture(scope="session")
def build_folder(tables, tmp_path_factory):
    """A build folder of its own whose tables are those of build/tables."""
    folder = tmp_path_factory.mktemp("build")
    (folder / "tables").symlink_to(tables, target_is_directory=True)
    return folder


@pytest.fixture(scope="session")
def sizing(build_folder):
    return size(load_spec(SPEC), build_folder)


@pytest.fixture(scope="session")
def sized_design(sizing, tmp_path_factory):
    """The sized OTA as a device list for `hastesizer draw`."""
    path = tmp_path_factory.mktemp("design") / "chargeamp_ota.toml"
    path.write_text(design_text(sizing.design, SPEC))
    return path
