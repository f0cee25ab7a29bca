import graphlib
from collections.abc import Callable, Mapping
from dataclasses import dataclass

FIX_RULE = "the parameter of the cycle whose name sorts first (Python string order)"


class PlanError(Exception):
    """A design plan that cannot be ordered or evaluated."""


class PlanCycleError(PlanError):
    """A directed cycle. Each entry of cycles is (loop, parameter to set, node that computes it)."""

    def __init__(self, cycles):
        self.cycles = cycles
        lines = [f"directed cycle {render(loop)}. Add {parameter} to P_in and drop it from the "
                 f"outputs of node {node!r}." for loop, parameter, node in cycles]
        lines.append(f"Rule for the parameter named: {FIX_RULE}.")
        super().__init__("\n".join(lines))


def render(loop):
    return " -> ".join(name if kind == "parameter" else f"[{name}]" for kind, name in loop)


def names(node, role, value):
    if isinstance(value, str) or not all(isinstance(name, str) for name in value):
        raise PlanError(f"node {node!r}: {role} must be a sequence of parameter names, got {value!r}")
    value = tuple(value)
    if len(set(value)) != len(value):
        raise PlanError(f"node {node!r}: {role} repeat a parameter: {value}")
    return value


@dataclass(frozen=True)
class Node:
    """A computation node. The function takes the inputs in declared order and returns a
    mapping with exactly the declared outputs."""

    name: str
    function: Callable
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]

    def __post_init__(self):
        if not callable(self.function):
            raise PlanError(f"node {self.name!r}: {self.function!r} is not callable")
        object.__setattr__(self, "inputs", names(self.name, "inputs", self.inputs))
        object.__setattr__(self, "outputs", names(self.name, "outputs", self.outputs))
        if not self.outputs:
            raise PlanError(f"node {self.name!r} declares no outputs")

    def evaluate(self, values):
        try:
            result = self.function(*(values[name] for name in self.inputs))
        except Exception as error:
            error.add_note(f"while evaluating node {self.name!r}")
            raise
        if not isinstance(result, Mapping):
            raise PlanError(f"node {self.name!r} returned {type(result).__name__}, "
                            f"expected a mapping of {list(self.outputs)}")
        if set(result) != set(self.outputs):
            extra = sorted(set(result) - set(self.outputs))
            absent = sorted(set(self.outputs) - set(result))
            raise PlanError(f"node {self.name!r} returned undeclared {extra} and missed {absent}")
        return dict(result)


def linear(output, input, gain, offset=0.0):
    """Linear constraint output = gain * input + offset, such as W_2 = 5 W_1."""
    name = f"{output} = {gain:g} {input}" + (f" + {offset:g}" if offset else "")
    return Node(name, lambda value: {output: gain * value + offset}, (input,), (output,))


def procedure(inputs, outputs):
    """Declare a designer-defined procedure, named after its function."""
    return lambda function: Node(function.__name__, function, inputs, outputs)


class Plan:
    def __init__(self, inputs=None):
        self.inputs = dict(inputs or {})
        self.nodes = {}

    def set(self, name, value):
        self.inputs[name] = value

    def add(self, *nodes):
        for node in nodes:
            if not isinstance(node, Node):
                raise PlanError(f"{node!r} is not a Node")
            if node.name in self.nodes:
                raise PlanError(f"two nodes are named {node.name!r}")
            self.nodes[node.name] = node

    def producers(self):
        made = {}
        for node in self.nodes.values():
            for name in node.outputs:
                if name in self.inputs:
                    raise PlanError(f"{name} is in P_in and also computed by node {node.name!r}")
                if name in made:
                    raise PlanError(f"{name} is computed by node {made[name]!r} "
                                    f"and by node {node.name!r}")
                made[name] = node.name
        return made

    def kinds(self):
        read = {name for node in self.nodes.values() for name in node.inputs}
        kinds = dict.fromkeys(self.inputs, "P_in")
        for node in self.nodes.values():
            kinds.update((name, "P_prop" if name in read else "P_out") for name in node.outputs)
        return kinds

    def order(self):
        made = self.producers()
        missing = [f"{name} (read by {node.name!r})" for node in self.nodes.values()
                   for name in node.inputs if name not in self.inputs and name not in made]
        if missing:
            raise PlanError("neither in P_in nor computed by a node: " + ", ".join(missing))
        read = {name for node in self.nodes.values() for name in node.inputs}
        unread = [name for name in self.inputs if name not in read]
        if unread:
            raise PlanError("in P_in but read by no node: " + ", ".join(unread))
        # build the sorter in name order so that the cycles reported do not depend on insertion
        cut, cycles = set(), []
        while True:
            sorter = graphlib.TopologicalSorter()
            for name in sorted(self.nodes):
                node = self.nodes[name]
                sorter.add(("node", name), *(("parameter", p) for p in sorted(node.inputs)))
                for parameter in sorted(set(node.outputs) - cut):
                    sorter.add(("parameter", parameter), ("node", name))
            try:
                order = [name for kind, name in sorter.static_order() if kind == "node"]
            except graphlib.CycleError as error:
                loop = error.args[1][:-1]
                fix = min(name for kind, name in loop if kind == "parameter")
                start = loop.index(("parameter", fix))
                loop = loop[start:] + loop[:start + 1]
                cycles.append((loop, fix, made[fix]))
                # cut the arc into the named parameter and look for further cycles
                cut.add(fix)
                continue
            if cycles:
                raise PlanCycleError(cycles)
            return order

    def solve(self):
        order = self.order()
        values = dict(self.inputs)
        for name in order:
            values.update(self.nodes[name].evaluate(values))
        return values, order

    def __str__(self):
        rows = [("node", "inputs", "outputs")]
        rows += [(node.name, ", ".join(node.inputs), ", ".join(node.outputs))
                 for node in self.nodes.values()]
        widths = [max(len(row[column]) for row in rows) for column in range(3)]
        lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                 for row in rows]
        kinds = self.kinds()
        for kind in ("P_in", "P_prop", "P_out"):
            lines.append(f"{kind}: " + ", ".join(name for name in kinds if kinds[name] == kind))
        return "\n".join(lines)
