import pytest

from jurycell.spice.passives import (PassiveError, mim_capacitance, resistances,
                                     resistor_length)


def test_mim_unit_against_sheet_values():
    # 900 um2 at 2 fF/um2 and 120 um of edge at 0.19 fF/um
    assert mim_capacitance(30, 30) == pytest.approx(1.8228e-12, rel=1e-9)
    with pytest.raises(PassiveError):
        mim_capacitance(0, 30)


def test_resistor_length_gives_its_resistance_in_a_second_run():
    length = resistor_length(80e3, "ss", -40.0)
    (value,) = resistances([round(length, 3)], "ss", -40.0)
    assert value == pytest.approx(80e3, rel=1e-3)
    # about 2 kohm per square at 0.35 um wide, so not a factor of 2 off
    assert 9 < length < 13


def test_bad_resistor_requests_fail():
    with pytest.raises(PassiveError, match="not positive"):
        resistor_length(-1.0)
    with pytest.raises(PassiveError, match="nokit"):
        resistances([10.0], "nokit")
    with pytest.raises(PassiveError, match="not positive"):
        resistances([0.0])
