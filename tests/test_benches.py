import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench_deck(name, out_dir):
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q",
                    "-x", "--tcl", "set undo_type memory", "-o", str(out_dir),
                    str(ROOT / "xschem" / "tb" / f"{name}.sch")],
                   check=True, env=dict(os.environ, HOME=str(home)), cwd=ROOT,
                   capture_output=True)
    return (out_dir / f"{name}.spice").read_text()


def run_deck(text, out_dir, vdd=1.8):
    """Run a bench deck in batch with the supply parameter that signoff would set."""
    (out_dir / ".spiceinit").write_text("set num_threads=1\n")
    deck = out_dir / "bench.spice"
    lines = text.splitlines()
    deck.write_text("\n".join([lines[0], f".param vdd={vdd}"] + lines[1:]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=out_dir, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M))
    assert figures, run.stdout[-2000:]
    return {key: float(value) for key, value in figures.items()}


def change_device(text, subckt, device, old, new):
    """Edit one device line inside one subcircuit of a flat deck."""
    pattern = re.compile(rf"(\.subckt {subckt} .*?\n)(.*?)(\.ends)", re.S)
    match = pattern.search(text)
    assert match, f"no subcircuit {subckt}"
    body = match.group(2)
    line = re.search(rf"^{device} .*(?:\n\+.*)*", body, re.M)
    assert line and old in line.group(0), f"no {old} on {device} in {subckt}"
    body = body.replace(line.group(0), line.group(0).replace(old, new, 1))
    return text[:match.start(2)] + body + text[match.end(2):]


def test_mirror_ratio_error_counts_an_extra_finger(tmp_path):
    text = bench_deck("mirror", tmp_path)
    base = run_deck(text, tmp_path)["ratio_err_pct"]
    extra = change_device(text, "mirror_m", "XMOUT", "mult=20 m=20", "mult=21 m=21")
    planted = run_deck(extra, tmp_path)["ratio_err_pct"]
    # one more output finger of the 1:5 mirror at the input's drain voltage adds
    # exactly a twentieth, so the bench must read 5%
    assert base < 0.05
    assert planted == pytest.approx(5.0, abs=0.05)


def test_pair_offset_matches_a_swept_balance_point(tmp_path):
    text = bench_deck("diffpair", tmp_path)
    wider = change_device(text, "diffpair_m", "XMP", "W=2 ", "W=2.1 ")
    figure = run_deck(wider, tmp_path)["offset_mv"]

    # second simulation: sweep the input of diffpair_m alone and find where the
    # drain currents balance
    sweep = wider.replace(".control", ".control\ndc vid -5m 5m 0.02m\n"
                          "let unbalance = i(vloadp_m) - i(vloadn_m)\n"
                          "meas dc balance when unbalance=0\n"
                          "echo balance_mv = $&balance\nquit\n", 1)
    balance = run_deck(sweep, tmp_path)["balance_mv"] * 1000
    assert figure > 0.5
    assert figure == pytest.approx(abs(balance), rel=0.05)


def test_pass_drop_sees_a_planted_source_resistance(tmp_path):
    text = bench_deck("pass", tmp_path)
    base = run_deck(text, tmp_path)
    resistor = text.replace(".subckt pass_l G D S\n",
                            ".subckt pass_l G D S_pin\nRplanted S_pin S 0.5\n", 1)
    planted = run_deck(resistor, tmp_path)
    # 10 mA through 0.5 ohm adds 5 mV to pass_l alone
    assert planted["wiring_drop_mv"] - base["wiring_drop_mv"] == pytest.approx(5.0, abs=0.25)
