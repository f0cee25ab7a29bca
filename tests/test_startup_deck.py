import os
import re
import subprocess
import sys
from pathlib import Path

from jurycell.spice.library import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "extraction_speed" / "startup.cir"

# VOUT is still rising at 5 us, some 50 mV short of 1.2 V
VOUT_LOW = 1.0
VOUT_HIGH = 1.3


def run(command, folder, **environment):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, **environment))
    assert done.returncode == 0, f"{' '.join(command)}: {(done.stdout + done.stderr)[-1500:]}"
    return done.stdout


def test_startup_deck_runs_on_a_fresh_merged_extraction(tmp_path):
    assert DECK.is_file()
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q", "-x",
         "--tcl", "set undo_type memory; set top_subckt 1; set lvs_netlist 1", "-o", str(tmp_path),
         str(ROOT / "xschem" / "ldo.sch")], ROOT, HOME=str(home))
    run([sys.executable, "-m", "jurycell.layout.ldo", "--out", str(tmp_path)], ROOT)
    netlist = tmp_path / "merged.spice"
    run([sys.executable, "-m", "jurycell.extracted", str(tmp_path / "ldo.gds"), "ldo",
         str(tmp_path / "ldo.spice"), str(netlist)], ROOT)

    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    output = run(["ngspice", "-b", str(DECK)], folder, LDO_NETLIST=str(netlist),
                 SPICE_USERINIT_DIR=str(folder))
    assert re.search(r"^mode hsa$", output, re.M), output[-1500:]
    assert not re.search(r"^\s*error", output, re.I | re.M), output[-1500:]
    found = re.findall(r"^vout_end\s*=\s*(\S+)", output, re.M)
    assert len(found) == 1, output[-1500:]
    assert VOUT_LOW < float(found[0]) < VOUT_HIGH


def test_wiring_resistance_is_never_merged(tmp_path):
    done = subprocess.run([sys.executable, "-m", "jurycell.extracted", "--mode", "rc",
                           str(tmp_path / "ldo.gds"), "ldo", str(tmp_path / "ldo.spice"),
                           str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "--unmerged" in done.stderr
    assert not (tmp_path / "out.spice").exists()
