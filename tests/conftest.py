"""Shared test fixtures"""

import os
import pathlib
import subprocess
import sys
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402


def kit_environment():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not pathlib.Path(pdk_root, "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")
    # a TMPDIR of its own, because the kit's PCell library writes fixed file names there
    return os.environ | {"KLAYOUT_PATH": f"{pdk_root}/ihp-sg13g2/libs.tech/klayout", "PDK": "ihp-sg13g2",
                         "TMPDIR": tempfile.mkdtemp(prefix="acaprim_kit_")}


def run_klayout(script, what):
    """Run a KLayout script with the kit's PCells and return its output; a failed run fails the test."""
    done = subprocess.run(["klayout", "-zz", "-r", str(script)], env=kit_environment(), capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{what} failed:\n{done.stdout}\n{done.stderr}")
    return done.stdout.strip()


class Early:
    """A long build started in its own process when its test module is collected, so that it runs beside the tests
    before them; wait() fails the test that needs it if the build failed."""

    def __init__(self, command, what, folder, environment=None):
        self.what, self.folder = what, pathlib.Path(folder)
        self.process = subprocess.Popen(command, cwd=ROOT, env=environment or kit_environment(), stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True)

    def wait(self):
        stdout, stderr = self.process.communicate()
        if self.process.returncode != 0:
            pytest.fail(f"{self.what} failed:\n{stdout[-4000:]}\n{stderr[-4000:]}")
        return stdout


def pytest_collection_modifyitems(session, config, items):
    """Start the early build of every module that has tests to run (a module's start_early() returns an Early)."""
    for module in {item.module for item in items}:
        start = getattr(module, "start_early", None)
        if start is not None and getattr(module, "EARLY", None) is None:
            module.EARLY = start()


def build_cells(out, only=""):
    """Build the primitives whose names start with only (every one when empty) into out."""
    print(f"building {only or 'every primitive'} into {out}")
    done = subprocess.run(["klayout", "-zz", "-rd", f"out={out}", "-rd", f"only={only}", "-r", str(ROOT / "acaprim/build.py")],
                          env=kit_environment(), capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"build failed:\n{done.stdout}\n{done.stderr}")
    return out


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every primitive built from source into a fresh folder."""
    return build_cells(tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="session")
def spiceinit(tmp_path_factory):
    """A folder with ngspice's start-up file for the kit, one thread."""
    kit_environment()
    return bench.kit_spiceinit(tmp_path_factory.mktemp("spiceinit"))


def ngspice(deck_text, folder, spiceinit):
    """Run a deck in folder with the kit's models; return the output."""
    deck = pathlib.Path(folder) / "deck.sp"
    deck.write_text(deck_text)
    try:
        return bench.run(deck, pathlib.Path(folder) / "deck.log", spiceinit)
    except bench.BenchError as error:
        pytest.fail(str(error))
