import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location(
    "decks", ROOT / "tests" / "cases" / "sense_resistance" / "decks.py")
decks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(decks)


def test_resistance_sits_between_the_probe_and_the_pin():
    text = "Vin VIN 0 1.5\nxdut VIN VOUT SENSE VREF 0 ldo\nVprobe SENSE VOUT dc 0 ac 0\n"
    out = decks.with_resistance(text, "loop", "200").splitlines()
    assert "xdut VIN VOUT SENSE_PIN VREF 0 ldo" in out and "Rsense SENSE SENSE_PIN 200" in out
    assert "Vprobe SENSE VOUT dc 0 ac 0" in out
    out = decks.with_resistance("xdut VIN VOUT VOUT VREF 0 ldo\n", "step", "50").splitlines()
    assert out == ["xdut VIN VOUT SENSE_PIN VREF 0 ldo", "Rsense VOUT SENSE_PIN 50"]


@pytest.mark.parametrize("text", ["", "xdut VIN VOUT VOUT VREF 0 ldo\n" * 2])
def test_bench_without_one_instance_is_refused(text):
    with pytest.raises(ValueError, match="copies"):
        decks.with_resistance(text, "step", "200")


def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "BENCHES", tmp_path)
    assert decks.main(["200", "--out", str(tmp_path / "out")]) == 1
