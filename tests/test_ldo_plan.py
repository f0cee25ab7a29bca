import json
from pathlib import Path

import pytest

from jurycell.sizing import ldo_plan
from jurycell.sizing.graph import PlanError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def solution():
    return ldo_plan.solve()


def test_committed_table_matches_a_fresh_plan(solution):
    committed = json.loads((ROOT / "design" / "ldo.sizes.json").read_text())
    assert committed == ldo_plan.table(solution["values"])


def test_every_operator_result_reproduces_its_current_in_a_plain_op(solution):
    errors, misses, _ = ldo_plan.recheck(solution["record"])
    assert misses == []
    assert len(errors) == len(solution["record"].results) >= 12
    assert max(abs(error) for error in errors.values()) < 0.01


def test_plan_uses_all_three_operators(solution):
    used = {result.operator for result in solution["record"].results.values()}
    assert used == {"OPW", "OPVG", "OPVGD"}


def test_widths_sit_on_the_grid_and_in_the_table(solution):
    table = ldo_plan.table(solution["values"])
    for name, device in table["devices"].items():
        assert round(device["w"] / 0.005) * 0.005 == pytest.approx(device["w"], abs=1e-9), name
    assert table["generator"] == ldo_plan.GENERATOR


def node(name):
    plan, _ = ldo_plan.ldo_plan(session=None)
    return plan.nodes[name]


def test_dead_zone_just_below_its_ratio_is_refused():
    with pytest.raises(ValueError, match="only 1.49 times"):
        node("dead_zone").function(1.49e-6, 1e-6)
    assert node("dead_zone").function(1.51e-6, 1e-6)["SINK_RATIO"] == pytest.approx(1.51)


def test_folding_current_below_half_the_tail_is_refused():
    with pytest.raises(ValueError, match="leaves no cascode current"):
        node("branch_current").function(3e-6, 6.4e-6)
    assert node("branch_current").function(6.4e-6, 6.4e-6)["I_BRANCH"] == pytest.approx(3.2e-6)


def test_plan_without_an_input_is_refused():
    plan, _ = ldo_plan.ldo_plan(session=None)
    del plan.inputs["I_FIX"]
    with pytest.raises(PlanError, match="I_FIX"):
        plan.order()


def test_capacitor_counts_follow_the_unit():
    counts = node("capacitors").function(18e-12, 40e-12, 0.9e-12)
    assert counts == {"N_CC": 10, "N_OUT": 22, "N_B": 1}
