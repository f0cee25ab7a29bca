from pathlib import Path

import pytest

from jurycell.spice.library import LibraryError
from tests.cases.study import edges

ROOT = Path(__file__).resolve().parents[1]


def study(tmp_path, text):
    (tmp_path / "attempt").mkdir()
    (tmp_path / "attempt" / "ldo.spice").write_text(text)
    return tmp_path


def test_committed_table_is_the_scripts_output():
    readme = (ROOT / "tests" / "cases" / "study" / "README.md").read_text()
    assert edges.table(edges.rows()) in readme


def test_sizes_on_and_off_the_edges(tmp_path):
    folder = study(tmp_path, "\n".join([
        "XMon_width a b c d sky130_fd_pr__nfet_01v8 L=0.6 W=1 nf=1 mult=1 m=1",
        "XMoff_width a b c d sky130_fd_pr__pfet_01v8 L=0.6 W=1.005 nf=1 mult=1 m=1",
        "XMon_length a b c d sky130_fd_pr__pfet_01v8 L=0.5 W=2.8 nf=1 mult=1 m=1",
        "XMoff_length a b c d sky130_fd_pr__nfet_01v8 L=0.505 W=2.8 nf=1 mult=1 m=1",
        "XMboth a b c d sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 mult=1 m=1",
        "XRstring a b c sky130_fd_pr__res_xhigh_po_0p35 L=10.88 mult=1 m=1",
    ]))
    assert [(row[2], row[6]) for row in edges.rows(folder)] == [
        ("XMon_width", "W 1"), ("XMon_length", "L 0.5"), ("XMboth", "W 3 and L 2")]


@pytest.mark.parametrize("line,error,message", [
    ("XMbad a b c d sky130_fd_pr__nfet_01v8 L=0.6 nf=1 m=1", edges.NetlistError, "no literal W"),
    ("XMbad a b c d sky130_fd_pr__nfet_01v8 L=0.6 W={w} m=1", edges.NetlistError, "no literal W"),
    ("XMbad a b c d sky130_fd_pr__nfet_01v8 L=0.6 W=2\n+ m=1", edges.NetlistError, "continuation"),
    ("XMbad a b c d sky130_fd_pr__nfet_nokit L=0.6 W=2 m=1", LibraryError, "nfet_nokit"),
])
def test_unreadable_netlist_fails(tmp_path, line, error, message):
    with pytest.raises(error, match=message):
        edges.rows(study(tmp_path, line + "\n"))


def test_empty_study_fails(tmp_path):
    with pytest.raises(edges.NetlistError, match="no trial netlists"):
        edges.rows(tmp_path)
