import itertools

import pytest

from jurycell.sizing.graph import Node, Plan, PlanCycleError, PlanError, linear, procedure


@procedure(inputs=("I_1",), outputs=("W_1", "V_G1"))
def reference(current):
    return {"W_1": current / 2e-6, "V_G1": 0.6}


@procedure(inputs=("W_2", "V_G1"), outputs=("area",))
def footprint(width, gate):
    return {"area": width * 0.18 + gate}


def passthrough(name, source, target):
    return Node(name, lambda value: {target: value}, (source,), (target,))


def test_chain_solves_in_order_whatever_the_insertion():
    mirror = linear("W_2", "W_1", 5)
    for nodes in itertools.permutations([reference, mirror, footprint]):
        plan = Plan({"I_1": 10e-6})
        plan.add(*nodes)
        values, order = plan.solve()
        assert order == ["reference", "W_2 = 5 W_1", "footprint"]
        assert values["W_1"] == pytest.approx(5.0)
        assert values["W_2"] == pytest.approx(25.0)
        assert values["area"] == pytest.approx(25.0 * 0.18 + 0.6)
        assert plan.kinds() == {"I_1": "P_in", "W_1": "P_prop", "V_G1": "P_prop",
                                "W_2": "P_prop", "area": "P_out"}


def test_linear_offset():
    plan = Plan({"V_S": 0.4})
    plan.add(linear("V_D", "V_S", 1, offset=0.25))
    assert plan.solve()[0]["V_D"] == pytest.approx(0.65)


def test_table_lists_nodes_and_parameter_kinds():
    plan = Plan({"I_1": 10e-6})
    plan.add(reference, linear("W_2", "W_1", 5), footprint)
    lines = str(plan).splitlines()
    assert lines[0].split() == ["node", "inputs", "outputs"]
    assert lines[1].split() == ["reference", "I_1", "W_1,", "V_G1"]
    assert lines[2].split() == ["W_2", "=", "5", "W_1", "W_1", "W_2"]
    assert lines[4:] == ["P_in: I_1", "P_prop: W_1, V_G1, W_2", "P_out: area"]


def cycle_nodes():
    source = Node("source", lambda current, back: {"V_A": current + back}, ("I_1", "V_C"),
                  ("V_A",))
    return [source, passthrough("first", "V_A", "V_B"), passthrough("second", "V_B", "V_C")]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_cycle_named_the_same_in_every_insertion_order(order):
    nodes = cycle_nodes()
    plan = Plan({"I_1": 1.0})
    plan.add(*(nodes[index] for index in order))
    with pytest.raises(PlanCycleError) as caught:
        plan.solve()
    loop = [("parameter", "V_A"), ("node", "first"), ("parameter", "V_B"), ("node", "second"),
            ("parameter", "V_C"), ("node", "source"), ("parameter", "V_A")]
    assert caught.value.cycles == [(loop, "V_A", "source")]
    message = str(caught.value)
    assert "V_A -> [first] -> V_B -> [second] -> V_C -> [source] -> V_A" in message
    assert "Add V_A to P_in and drop it from the outputs of node 'source'" in message
    assert "whose name sorts first" in message


def test_two_nodes_in_a_cycle_both_orders():
    messages = []
    for pair in ([0, 1], [1, 0]):
        nodes = [Node("A", lambda x, y: {"V_y": x + y}, ("V_in", "V_x"), ("V_y",)),
                 passthrough("B", "V_y", "V_x")]
        plan = Plan({"V_in": 1.0})
        plan.add(*(nodes[index] for index in pair))
        with pytest.raises(PlanCycleError) as caught:
            plan.order()
        messages.append(str(caught.value))
    assert messages[0] == messages[1]
    assert "V_x -> [A] -> V_y -> [B] -> V_x" in messages[0]
    assert "Add V_x to P_in and drop it from the outputs of node 'B'" in messages[0]


def test_following_the_cycle_advice_solves():
    source, first, _ = cycle_nodes()
    plan = Plan({"I_1": 1.0, "V_C": 0.5})
    plan.add(source, first)
    values, order = plan.solve()
    assert order == ["source", "first"]
    assert values["V_B"] == pytest.approx(1.5)


def test_every_independent_cycle_is_named():
    plan = Plan({"I_1": 1.0, "I_2": 2.0})
    plan.add(Node("a", lambda i, q: {"P": i + q}, ("I_1", "Q"), ("P",)),
             passthrough("b", "P", "Q"),
             Node("c", lambda i, s: {"R": i + s}, ("I_2", "S"), ("R",)),
             passthrough("d", "R", "S"))
    with pytest.raises(PlanCycleError) as caught:
        plan.order()
    assert [(fix, node) for _, fix, node in caught.value.cycles] == [("P", "a"), ("R", "c")]


def test_node_reading_its_own_output_is_a_cycle():
    plan = Plan({"I_1": 1.0})
    plan.add(Node("loop", lambda i, w: {"W": i + w}, ("I_1", "W"), ("W",)))
    with pytest.raises(PlanCycleError, match=r"W -> \[loop\] -> W"):
        plan.order()


def test_parameter_computed_twice():
    plan = Plan({"I_1": 1.0})
    plan.add(passthrough("left", "I_1", "W"), passthrough("right", "I_1", "W"))
    with pytest.raises(PlanError, match="W is computed by node 'left' and by node 'right'"):
        plan.solve()


def test_input_also_computed():
    plan = Plan({"I_1": 1.0, "W": 2.0})
    plan.add(passthrough("width", "I_1", "W"))
    with pytest.raises(PlanError, match="W is in P_in and also computed by node 'width'"):
        plan.solve()


def test_unread_input():
    plan = Plan({"I_1": 1.0, "V_EG": 0.1})
    plan.add(passthrough("width", "I_1", "W"))
    with pytest.raises(PlanError, match="in P_in but read by no node: V_EG"):
        plan.solve()


def test_missing_input():
    plan = Plan({"I_1": 1.0})
    plan.add(Node("gate", lambda i, v: {"V_G": i + v}, ("I_1", "V_EG"), ("V_G",)))
    with pytest.raises(PlanError, match=r"neither in P_in nor computed by a node: V_EG \(read by 'gate'\)"):
        plan.solve()


def test_non_callable_node():
    with pytest.raises(PlanError, match="is not callable"):
        Node("broken", 5.0, ("I_1",), ("W",))


def test_names_given_as_a_bare_string():
    with pytest.raises(PlanError, match="inputs must be a sequence of parameter names"):
        Node("broken", lambda i: {"W": i}, "I_1", ("W",))


def test_wrong_output_key():
    plan = Plan({"I_1": 1.0})
    plan.add(Node("width", lambda i: {"w": i}, ("I_1",), ("W",)))
    with pytest.raises(PlanError, match=r"node 'width' returned undeclared \['w'\] and missed \['W'\]"):
        plan.solve()


def test_extra_output_key():
    plan = Plan({"I_1": 1.0})
    plan.add(Node("width", lambda i: {"W": i, "V_TH": 0.4}, ("I_1",), ("W",)))
    with pytest.raises(PlanError, match=r"returned undeclared \['V_TH'\] and missed \[\]"):
        plan.solve()


def test_bare_value_instead_of_mapping():
    plan = Plan({"I_1": 1.0})
    plan.add(Node("width", lambda i: i, ("I_1",), ("W",)))
    with pytest.raises(PlanError, match="returned float, expected a mapping"):
        plan.solve()


def test_procedure_failure_names_the_node():
    plan = Plan({"I_1": 0.0})
    plan.add(Node("ratio", lambda i: {"R": 1 / i}, ("I_1",), ("R",)))
    with pytest.raises(ZeroDivisionError) as caught:
        plan.solve()
    assert "while evaluating node 'ratio'" in caught.value.__notes__


def test_two_nodes_with_one_name():
    plan = Plan({"I_1": 1.0})
    plan.add(passthrough("width", "I_1", "W"))
    with pytest.raises(PlanError, match="two nodes are named 'width'"):
        plan.add(passthrough("width", "I_1", "X"))
