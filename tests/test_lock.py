# ------------------------------------------------------------------
# test_lock.py   lock-point search of the delay lines
# ------------------------------------------------------------------
import pytest

from tapbank.lock import LIMITS, LockError, lock_points, parse, step, supplies_of, with_points

SUPPLIES = {"tt": 1.20, "ss": 1.08}

OUTPUT = """dly_lock tt: data_rise=9.0696e-10..1.4111e-09, dly_data_ps=200.37, dly_clock_ps=250.33, lock_data_v=0.65039, lock_clock_v=0.60117
dly_lock ss: dly_data_ps=202.14, dly_clock_ps=249.5, lock_data_v=0.91781, lock_clock_v=0.69844
row lock_point_data, met: 0.650391 V (at least 0.45) at tt; 2 values from 0.65039 to 0.91781
Not a sign-off. Extracted netlists; runs in build/lock/spec
"""


def figures(tt_data="0.65039", ss_data="0.91781"):
    return {"tt": {"lock_data_v": tt_data, "lock_clock_v": "0.60117"},
            "ss": {"lock_data_v": ss_data, "lock_clock_v": "0.69844"}}


# ------------------------------------------------------------------
# bench output
# ------------------------------------------------------------------

def test_output_gives_the_lock_points_to_the_millivolt():
    points = lock_points(parse(OUTPUT), SUPPLIES)
    assert points == {"ss": {"vctrl_data": 0.918, "vctrl_clock": 0.698},
                      "tt": {"vctrl_data": 0.65, "vctrl_clock": 0.601}}


def test_corners_in_either_order_give_the_same_parameters():
    swapped = "\n".join(reversed(OUTPUT.splitlines()[:2]))
    first  = lock_points(parse(OUTPUT), SUPPLIES)
    second = lock_points(parse(swapped), dict(reversed(list(SUPPLIES.items()))))
    assert first == second
    text = LIMITS.read_text()
    assert with_points(text, first) == with_points(text, second)


def test_missing_measure_fails():
    output = OUTPUT.replace(", lock_clock_v=0.69844", "")
    with pytest.raises(LockError, match="dly_lock at ss printed no lock_clock_v"):
        lock_points(parse(output), SUPPLIES)


def test_missing_corner_fails():
    with pytest.raises(LockError, match="dly_lock printed nothing at corner ss"):
        lock_points(parse(OUTPUT.splitlines()[0]), SUPPLIES)


def test_simulation_error_fails():
    output = "dly_lock tt: ngspice: Error: RHS \"try_data\" invalid\n"
    with pytest.raises(LockError, match="dly_lock at tt failed: ngspice: Error"):
        parse(output)


@pytest.mark.parametrize("line", ["dly_lock: lock_data_v=0.6", "dly_lock tt: lock_data_v", "dly_lock tt: =0.6"])
def test_garbled_line_fails(line):
    with pytest.raises(LockError, match="cannot read"):
        parse(line)


def test_range_of_values_is_not_one_number():
    with pytest.raises(LockError, match="lock_data_v = 0.6..0.7 is not one number"):
        lock_points(figures(tt_data="0.6..0.7"), SUPPLIES)


# ------------------------------------------------------------------
# ends of the range
# ------------------------------------------------------------------

@pytest.mark.parametrize("steps_in, caught", [(0.5, True), (1.5, False)])
def test_target_at_the_top_of_the_range_fails(steps_in, caught):
    top = SUPPLIES["ss"] - 0.15
    value = f"{top - steps_in * step(SUPPLIES['ss']):.6f}"
    if caught:
        with pytest.raises(LockError, match=r"the data line locks at .* within one step of the VCTRL range "
                                            r"0\.45 to 0\.93 V"):
            lock_points(figures(ss_data=value), SUPPLIES)
    else:
        assert lock_points(figures(ss_data=value), SUPPLIES)["ss"]["vctrl_data"] == round(float(value), 3)


@pytest.mark.parametrize("steps_in, caught", [(0.5, True), (1.5, False)])
def test_target_at_the_floor_of_the_range_fails(steps_in, caught):
    value = f"{0.45 + steps_in * step(SUPPLIES['tt']):.6f}"
    if caught:
        with pytest.raises(LockError, match="the data line locks at"):
            lock_points(figures(tt_data=value), SUPPLIES)
    else:
        lock_points(figures(tt_data=value), SUPPLIES)


def test_bisection_step_over_the_range():
    assert step(1.20) == pytest.approx(0.6 / 256)
    assert step(1.08) == pytest.approx(0.48 / 256)


# ------------------------------------------------------------------
# limits file
# ------------------------------------------------------------------

def test_lock_points_replace_each_corners_params():
    text = LIMITS.read_text()
    points = {"tt": {"vctrl_data": 0.7, "vctrl_clock": 0.61}, "ss": {"vctrl_data": 0.85, "vctrl_clock": 0.7}}
    fresh = with_points(text, points)
    assert "params  = {vctrl_data = 0.700, vctrl_clock = 0.610}" in fresh
    assert "params  = {vctrl_data = 0.850, vctrl_clock = 0.700}" in fresh
    assert supplies_of(fresh) == supplies_of(text) == SUPPLIES


def test_corner_missing_from_the_limits_fails():
    with pytest.raises(LockError, match="the limits file has no corner ff"):
        with_points(LIMITS.read_text(), {"ff": {"vctrl_data": 0.6, "vctrl_clock": 0.55}})


def test_garbled_limits_fail():
    with pytest.raises(LockError, match="corners cannot be read"):
        supplies_of('[[corner]]\nname = "tt"\n')
