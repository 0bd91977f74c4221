"""Port-state study on the hand model: for each port coupling (plain series Ce and the tap at a few Qp),
loss model and Qu, the ceiling on x under every port state and the IL floor with both ports in 50 ohm.
choose() then picks the Qp whose worst-case window is widest, and table() writes the sizing report's
table. With the default tuples the study is 200 bisections on 6 x 6 eigenvalue problems and 40 on
S21 peaks, about 1.5 s on one core."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from tatra.design import DesignError
from tatra.synth import hand

QPS = (0.5, 1.0, 2.0)
QUS = (6.0, 8.0, 10.0, 12.0, 14.0)

RULE = ("Qp is the coupling with the widest worst-case window: for each Qu and loss model the window is "
        "the least ceiling over the port states minus the IL floor, its worst case is the least of those, "
        "and only couplings whose window stays open at every Qu and loss are eligible. "
        "Equal windows go to the smaller Qp.")


@dataclass
class Study:
    """Ceilings keyed (qp, loss, state, qu), IL floors keyed (qp, loss, qu), Cpar/Cr keyed qp.
    qp = 0 is the plain series Ce."""

    l_h: float
    couplings: tuple[float, ...]
    losses: tuple[str, ...]
    states: tuple[str, ...]
    qus: tuple[float, ...]
    ceilings: dict = field(default_factory=dict)
    floors: dict = field(default_factory=dict)
    cpar_ratio: dict = field(default_factory=dict)
    rate_per_ns: float = hand.DECAY_LIMIT_PER_NS


@dataclass(frozen=True)
class Choice:
    qp: float
    margin: float            # the chosen coupling's worst-case window width in x
    worst_at: tuple          # (qu, loss) where that worst case sits
    worst: dict              # worst-case window of every coupling, keyed qp
    rule: str = RULE


def coupling_label(qp: float) -> str:
    return "plain Ce" if qp == 0 else f"tap Qp = {qp:g}"


def run(l_h: float, f0_hz: float = 1.9e9, bw_hz: float = 200e6, z0_ohm: float = 50.0, qps=QPS, qus=QUS,
        losses=hand.LOSSES, states=tuple(hand.PORT_STATES),
        rate_per_ns: float = hand.DECAY_LIMIT_PER_NS) -> Study:
    """The study at one spiral inductance; the plain series Ce always comes first."""
    qus = tuple(float(qu) for qu in qus)
    for qu in qus:
        if not (qu > 0 and math.isfinite(qu)):
            raise DesignError(f"qu: {qu!r} must be a positive, finite unloaded Q")
    for loss in losses:
        if loss not in hand.LOSSES:
            raise DesignError(f"loss: {loss!r} is not one of {', '.join(hand.LOSSES)}")
    for state in states:
        if state not in hand.PORT_STATES:
            raise DesignError(f"port state: {state!r} is not one of {', '.join(hand.PORT_STATES)}")
    for qp in qps:
        if not (qp > 0 and math.isfinite(qp)):
            raise DesignError(f"qp: {qp!r} must be positive (the plain series Ce is always included)")
    if not (qus and losses and states):
        raise DesignError("study: qus, losses and states must each name at least one value")

    result = Study(l_h=l_h, couplings=(0.0, *sorted(set(qps))), losses=tuple(losses), states=tuple(states),
                   qus=qus, rate_per_ns=rate_per_ns)
    for qp in result.couplings:
        for loss in result.losses:
            for qu in qus:
                filt = hand.synthesize(l_h, qu, loss, qp, f0_hz, bw_hz, z0_ohm)
                result.cpar_ratio[qp] = filt.cpar_f / filt.cr_f
                result.floors[qp, loss, qu] = hand.il_floor(filt)
                for state in result.states:
                    result.ceilings[qp, loss, state, qu] = hand.ceiling(filt, state, rate_per_ns)
    return result


def window(result: Study, qp: float, loss: str, qu: float) -> float:
    """Least ceiling over the port states minus the IL floor; negative when the window is shut."""
    try:
        least = min(result.ceilings[qp, loss, state, qu] for state in result.states)
        return least - result.floors[qp, loss, qu]
    except KeyError as missing:
        raise DesignError(f"study: no figure for {missing.args[0]!r}") from None


def choose(result: Study) -> Choice:
    """Qp by RULE. Fails, naming every coupling's worst window, when none stays open."""
    worst, worst_at = {}, {}
    for qp in result.couplings:
        cases = [(window(result, qp, loss, qu), qu, loss) for loss in result.losses for qu in result.qus]
        width, qu, loss = min(cases)
        worst[qp], worst_at[qp] = width, (qu, loss)
    open_ones = [qp for qp in worst if worst[qp] > 0]
    if not open_ones:
        listed = ", ".join(f"{coupling_label(qp)} {worst[qp]:+.3f}" for qp in sorted(worst))
        raise DesignError(f"choose: no coupling keeps the window open at every Qu and loss ({listed})")
    best = min(open_ones, key=lambda qp: (-worst[qp], qp))
    return Choice(qp=best, margin=worst[best], worst_at=worst_at[best], worst=worst)


def sentence(choice: Choice) -> str:
    qu, loss = choice.worst_at
    return (f"{coupling_label(choice.qp)} is chosen: its worst-case window is {choice.margin:.3f} wide in x, "
            f"at Qu = {qu:g} with {loss} loss.")


def table(result: Study) -> str:
    """One Markdown table: ceilings per port state, the IL floor and the window, against Qu."""
    head = ["coupling", "Cpar/Cr", "loss", "row"] + [f"Qu {qu:g}" for qu in result.qus]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for qp in result.couplings:
        for loss in result.losses:
            rows = [(f"ceiling, {hand.STATE_LABELS[state]}",
                     [result.ceilings[qp, loss, state, qu] for qu in result.qus]) for state in result.states]
            rows.append(("IL floor (both 50 ohm)", [result.floors[qp, loss, qu] for qu in result.qus]))
            rows.append(("window", [window(result, qp, loss, qu) for qu in result.qus]))
            for name, values in rows:
                cells = [coupling_label(qp), f"{result.cpar_ratio[qp]:.3f}", loss, name]
                lines.append("| " + " | ".join(cells + [f"{v:.3f}" for v in values]) + " |")
    return "\n".join(lines) + "\n"
