import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jurycell import extracted, wiring
from jurycell.spice.library import (KitError, LibraryError, corners, default_library,
                                    inner_width_edges, kit_root)

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def nokit_root(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def test_kit_lies_under_pdk_root():
    kit = kit_root()
    assert kit == (Path(os.environ["PDK_ROOT"]) / "sky130A").resolve()
    assert default_library() == kit / "libs.tech" / "combined" / "sky130.lib.spice"
    assert "tt" in corners()


def test_unset_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_root()
    with pytest.raises(LibraryError, match="PDK_ROOT is not set"):
        corners()


def test_pdk_root_without_the_kit_is_refused(nokit_root):
    with pytest.raises(KitError, match=re.escape(f"PDK_ROOT={nokit_root} holds no sky130A kit")):
        kit_root()


def test_extraction_and_drop_check_need_the_kit(nokit_root):
    with pytest.raises(KitError, match="PDK_ROOT"):
        extracted.extract(nokit_root / "ldo.gds", "ldo", nokit_root)
    with pytest.raises(KitError, match="PDK_ROOT"):
        wiring.measure(nokit_root / "ldo.gds", work=nokit_root)


def test_command_lines_fail_without_pdk_root(tmp_path):
    schematic = tmp_path / "ldo.spice"
    schematic.write_text(".subckt ldo VIN VOUT SENSE VREF VSS\n.ends\n")
    environment = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    commands = {
        "extracted": (["jurycell.extracted", str(tmp_path / "ldo.gds"), "ldo", str(schematic),
                       str(tmp_path / "out.spice")], 1),
        "wiring": (["jurycell.wiring", str(tmp_path / "ldo.gds")], 2),
        "step_model": (["jurycell.sizing.step_model", "compare"], 1),
    }
    for name, (arguments, status) in commands.items():
        run = subprocess.run([sys.executable, "-m", *arguments], cwd=ROOT, env=environment,
                             capture_output=True, text=True, timeout=120)
        assert run.returncode == status, (name, run.stderr[-600:])
        assert "PDK_ROOT is not set" in run.stderr and "Traceback" not in run.stderr, name
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_width_edges_of_the_combined_models(device):
    assert inner_width_edges(device) == [0.55, 1.0, 3.0, 5.0, 7.0]


def test_width_edges_of_the_binned_models_differ_by_device():
    library = kit_root() / "libs.tech" / "ngspice" / "sky130.lib.spice"
    shared = [0.55, 0.64, 0.84, 1.0, 1.26, 1.68, 2.0, 3.0, 5.0, 7.0]
    assert inner_width_edges("nfet_01v8", library=library) == sorted(
        shared + [0.39, 0.42, 0.52, 0.54, 0.58, 0.6, 0.61, 0.65, 0.74])
    assert inner_width_edges("pfet_01v8", library=library) == sorted(shared + [1.65])


def test_width_edges_need_the_kit(nokit_root):
    with pytest.raises(KitError, match="holds no sky130A kit"):
        inner_width_edges("nfet_01v8")
