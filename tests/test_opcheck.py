import pytest

from jurycell.spice.opcheck import Device, OpCheckError, compare, deck, simulate


def point(current):
    return {"id": current}


@pytest.mark.parametrize("simulated", [1.0101e-6, 0.9899e-6])
def test_current_just_past_one_percent_misses(simulated):
    _, misses = compare({"m1": 1e-6}, {"m1": point(simulated)})
    assert len(misses) == 1 and "m1" in misses[0]


@pytest.mark.parametrize("simulated", [1.0099e-6, 0.9901e-6])
def test_current_just_inside_one_percent_passes(simulated):
    errors, misses = compare({"m1": 1e-6}, {"m1": point(simulated)})
    assert misses == [] and abs(errors["m1"]) < 0.01


def test_only_the_device_that_misses_is_named():
    targets = {"m1": 1e-6, "m2": 1e-6}
    _, misses = compare(targets, {"m1": point(1.02e-6), "m2": point(1.0e-6)})
    assert len(misses) == 1 and misses[0].startswith("m1")
    _, misses = compare(targets, {"m1": point(1.0e-6), "m2": point(1.02e-6)})
    assert len(misses) == 1 and misses[0].startswith("m2")


def test_device_not_simulated_fails():
    with pytest.raises(OpCheckError):
        compare({"m1": 1e-6}, {})


@pytest.mark.parametrize("field", [dict(w="2u"), dict(vd=float("nan")), dict(m=0),
                                   dict(model="nokit"), dict(name="M1")])
def test_garbled_device_fails(field):
    values = dict(name="m1", model="nfet_01v8", w=2.0, l=0.5, vd=0.9, vg=0.7, vs=0.0, vb=0.0)
    values.update(field)
    with pytest.raises(OpCheckError):
        Device(**values)


def test_unknown_corner_fails():
    with pytest.raises(OpCheckError):
        deck([Device("m1", "nfet_01v8", 2.0, 0.5, 0.9, 0.7, 0.0, 0.0)], corner="nokit")


def test_width_with_no_model_fails():
    with pytest.raises(OpCheckError):
        simulate([Device("p1", "pfet_01v8", 2000.0, 0.18, 0.9, 1.1, 1.8, 1.8)])


def test_multiplier_scales_the_current():
    one = Device("one", "nfet_01v8", 2.0, 0.5, 0.9, 0.7, 0.0, 0.0, 1)
    three = Device("three", "nfet_01v8", 2.0, 0.5, 0.9, 0.7, 0.0, 0.0, 3)
    points = simulate([one, three])
    assert points["three"]["id"] == pytest.approx(3 * points["one"]["id"], rel=1e-6)
    assert points["one"]["gm"] > 0 and points["one"]["vth"] > 0.3
