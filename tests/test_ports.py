"""tatra.synth.ports: the decay-rate limit, the choice of Qp, bad input and the plan's numbers."""
import pytest

from tatra.design import DesignError
from tatra.synth import hand, ports


@pytest.fixture(scope="module")
def study_2n2():
    return ports.run(2.2e-9)


# Decay-rate limit

def test_rate_just_past_the_limit_on_both_sides():
    # x tuned so the ring decays at 0.049 and at 0.051 /ns: the first is past the 0.05 limit, the second not
    filt = hand.synthesize(2.2e-9, 9, "series", qp=1.0)
    slow = hand.ceiling(filt, "rf_in_open", rate_per_ns=0.049)
    fast = hand.ceiling(filt, "rf_in_open", rate_per_ns=0.051)
    assert hand.decay_per_ns(filt, slow, "rf_in_open") == pytest.approx(0.049, abs=1e-5)
    assert hand.decay_per_ns(filt, fast, "rf_in_open") == pytest.approx(0.051, abs=1e-5)
    edge = hand.ceiling(filt, "rf_in_open")
    assert fast < edge < slow
    assert hand.decay_per_ns(filt, slow, "rf_in_open") < hand.DECAY_LIMIT_PER_NS
    assert hand.decay_per_ns(filt, fast, "rf_in_open") >= hand.DECAY_LIMIT_PER_NS


def test_ceiling_refuses_a_rate_out_of_reach():
    filt = hand.synthesize(2.2e-9, 9, "series", qp=1.0)
    with pytest.raises(DesignError, match="even at x = 0"):
        hand.ceiling(filt, "rf_in_open", rate_per_ns=50.0)
    with pytest.raises(DesignError, match="still decays"):
        hand.ceiling(filt, "rf_in_open", rate_per_ns=-50.0)


# Choice of Qp

def synthetic(couplings, windows, reverse=False):
    """A study whose window for (qp, loss, qu) is windows[qp][loss][qu], with floor 0.8."""
    losses, qus, states = ("series", "parallel"), (6.0, 10.0), ("both_50", "rf_in_open")
    if reverse:
        couplings, losses, qus, states = (tuple(reversed(v)) for v in (couplings, losses, qus, states))
    result = ports.Study(l_h=2.2e-9, couplings=tuple(couplings), losses=losses, states=states, qus=qus)
    for qp in couplings:
        result.cpar_ratio[qp] = 0.2
        for loss in losses:
            for qu in qus:
                result.floors[qp, loss, qu] = 0.8
                result.ceilings[qp, loss, "both_50", qu] = 1.5
                result.ceilings[qp, loss, "rf_in_open", qu] = 0.8 + windows[qp][loss][qu]
    return result


WINDOWS = {
    0.0: {"series": {6.0: -0.02, 10.0: 0.40}, "parallel": {6.0: 0.35, 10.0: 0.45}},   # widest, but shut once
    0.5: {"series": {6.0: 0.15, 10.0: 0.30}, "parallel": {6.0: 0.20, 10.0: 0.25}},
    1.0: {"series": {6.0: 0.21, 10.0: 0.38}, "parallel": {6.0: 0.17, 10.0: 0.28}},
    2.0: {"series": {6.0: 0.25, 10.0: 0.44}, "parallel": {6.0: 0.12, 10.0: 0.29}},
}


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_takes_the_widest_worst_window_in_either_order(reverse):
    choice = ports.choose(synthetic((0.0, 0.5, 1.0, 2.0), WINDOWS, reverse))
    assert choice.qp == 1.0
    assert choice.margin == pytest.approx(0.17)
    assert choice.worst_at == (6.0, "parallel")
    assert choice.worst[0.0] == pytest.approx(-0.02)
    assert "widest worst-case window" in choice.rule
    assert ports.sentence(choice).startswith("tap Qp = 1 is chosen")


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_windows_go_to_the_smaller_qp(reverse):
    same = {qp: WINDOWS[1.0] for qp in (0.5, 1.0, 2.0)}
    assert ports.choose(synthetic((0.5, 1.0, 2.0), same, reverse)).qp == 0.5


def test_choice_fails_when_every_window_shuts():
    shut = {qp: {"series": {6.0: -0.01, 10.0: 0.3}, "parallel": {6.0: 0.2, 10.0: 0.3}} for qp in (0.0, 1.0)}
    with pytest.raises(DesignError, match="no coupling keeps the window open"):
        ports.choose(synthetic((0.0, 1.0), shut))


def test_choice_fails_on_a_missing_figure():
    result = synthetic((0.0, 1.0), {qp: WINDOWS[qp] for qp in (0.0, 1.0)})
    del result.ceilings[1.0, "parallel", "rf_in_open", 10.0]
    with pytest.raises(DesignError, match="no figure"):
        ports.choose(result)


# Bad input

@pytest.mark.parametrize("args, field", [
    (dict(qus=(-6.0,)), "qu"), (dict(qus=(0.0,)), "qu"), (dict(qus=(float("nan"),)), "qu"),
    (dict(states=("rf_in_floating",)), "port state"), (dict(losses=("skin",)), "loss"),
    (dict(qps=(-1.0,)), "qp"), (dict(qps=(0.0,)), "qp"), (dict(qus=()), "at least one"),
])
def test_bad_study_input(args, field):
    with pytest.raises(DesignError, match=field):
        ports.run(2.2e-9, **args)


def test_bad_inductance():
    with pytest.raises(DesignError, match="l:"):
        ports.run(-2.2e-9, qus=(9.0,))


# Plan's numbers at L = 3 nH

@pytest.mark.parametrize("qu, floor", [(7, 0.82), (9, 0.77), (11, 0.72)])
def test_il_floor_of_the_plan(qu, floor):
    # Plain series Ce, parallel-G loss, as in the plan's windows
    assert hand.il_floor(hand.synthesize(3e-9, qu, "parallel")) == pytest.approx(floor, rel=0.02)


@pytest.mark.parametrize("qp, loss, edge", [(0.0, "series", 0.83), (0.0, "parallel", 1.07), (1.0, "series", 1.14),
                                            (2.0, "series", 1.20)])
def test_open_port_no_growth_ceiling_of_the_plan(qp, loss, edge):
    filt = hand.synthesize(3e-9, 9, loss, qp=qp)
    assert hand.ceiling(filt, "rf_in_open", rate_per_ns=0.0) == pytest.approx(edge, rel=0.02)


def test_rate_ceiling_with_50_ohm_ports_lies_above_the_kick_edge():
    # The 1 % kick residual at 20 ns put the 50 ohm edge at 1.26 (Qu = 9); 0.05 /ns asks less damping
    filt = hand.synthesize(3e-9, 9, "parallel")
    edge = hand.ceiling(filt, "both_50")
    assert 1.26 < edge < hand.ceiling(filt, "both_50", rate_per_ns=0.0)


# Study at L = 2.2 nH

def test_study_picks_a_tap_and_shuts_the_plain_ce(study_2n2):
    choice = ports.choose(study_2n2)
    assert choice.qp > 0 and choice.margin > 0
    assert ports.window(study_2n2, 0.0, "series", 6.0) < 0
    assert study_2n2.cpar_ratio[2.0] > study_2n2.cpar_ratio[1.0] > study_2n2.cpar_ratio[0.0]


def test_table_has_one_row_per_coupling_loss_and_row(study_2n2):
    lines = ports.table(study_2n2).splitlines()
    assert lines[0].startswith("| coupling | Cpar/Cr | loss | row | Qu 6 |")
    assert len(lines) == 2 + 4 * 2 * (5 + 2)
    assert sum("RF_IN shorted" in line for line in lines) == 8


@pytest.mark.parametrize("loss, x, state, rate", [("series", 0.9, "rf_in_open", 0.180),
                                                  ("parallel", 0.8, "rf_in_shorted", 0.182)])
def test_review_points_of_the_port_states(loss, x, state, rate):
    # DR-18's two cases (tap Qp = 1, L = 3 nH, Qu = 9) decay well past 0.05 /ns
    filt = hand.synthesize(3e-9, 9.0, loss, 1.0)
    assert hand.decay_per_ns(filt, x, state) == pytest.approx(rate, abs=0.002)
