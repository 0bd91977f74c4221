# Review 2: four cases checked on the hand model

Four cases from the second review of the plan, each checked with the shortest run on the hand model
of architecture 3.2. The hand model is two coupled lossy resonators built from ideal elements
(`bpf_hand.spice`). It is a study, not a signed-off cell.

## Hand model and runs

| element | value | source |
|---|---|---|
| L | 3 nH | architecture 3.2 |
| Cr = 1/(w0^2 L) | 2.339 pF | 3.2 |
| C12 = k12 Cr, k12 = 0.0744 | 0.1741 pF | 3.2 (top-C) |
| Ce from Qe = 13.43, Qs = 2.94 | 0.5705 pF | 3.2 (port coupling) |
| Ct = Cr - C12 - Ce Qs^2/(1+Qs^2) | 1.6536 pF | 3.2 |
| Gloss = 1/(Qu w0 L), Qu = 9 | 3.102 mS | 3.2 |
| Gneg | -x Gloss at n1 and at n2 (ideal VCCS) | |

The two loss models are:

- g: a constant parallel Gloss at each node.
- rs: a series R in each spiral, rser = w0 L / 9 = 3.98 ohm. Its parallel equivalent falls as 1/f^2.

In both models Gneg = x × 3.102 mS.

The kick bench is the one in architecture section 7: a 10 ps rectangular pulse into RF_IN, both
ports in 50 ohm, 5 ps maximum step. Because the circuit is linear, residual_pct is computed as
100 × the largest |v(RF_OUT)| in 19.5..20.5 ns divided by the largest in 0.5..5 ns. This is the
same number the bench gives after scaling the kick to 1 mV. IL and bandwidth come from .ac in
1 MHz steps over 1.4..2.6 GHz, with S21 = 2 v(RF_OUT)/VS.

Decks run (ngspice-45, `set num_threads=1`, one at a time):

| deck | what it does |
|---|---|
| `case1_port_open.sp` | case 1 |
| `window_x.sp` | cases 2 and 3, and the plan's windows |
| `case4_beat.sp` | case 4 |

`python3 studies/review2/run_review2.py` runs all three decks in about 45 s on one core and writes
the tables to build/review2/summary.md. The numbers below come from that run.

The hand model reproduces the plan's figures (window_x.sp, Qu = 9):

| x | peak S21 (dB) | BW (MHz) | f_peak (GHz) | residual_pct |
|---|---|---|---|---|
| 0.75 | -3.18 | 214 | 1.905 | 0.004 |
| 1.00 | 0.00 | 206 | 1.900 | 0.064 |
| 1.20 | +3.27 | 197 | 1.847 | 0.52 |

It also reproduces the plan's x windows (IL <= 3 dB and kick <= 1 %):

| Qu | window (plan) | window (this run) |
|---|---|---|
| 7 | [0.82, 1.20] | [0.817, 1.203] |
| 9 | [0.77, 1.26] | [0.765, 1.261] |
| 11 | [0.72, 1.32] | [0.712, 1.319] |

In absolute terms the window is Gneg = Gloss - 0.73 mS to Gloss + 0.81 mS at every Qu. Its width
is 1.54 mS.

## Case 1: an unplugged antenna makes the filter oscillate

**Run.** `case1_port_open.sp`.

- Kick: 10 ps, 1 mA into n1. A kick at a shorted RF_IN would be swallowed by the short.
- Port states: terminated, RF_IN open (1e12 ohm), RF_IN shorted (1e-6 ohm), RF_OUT open.
- Loss models: g and rs.
- env is the largest sqrt(v(n1)^2 + v(n2)^2) in a 2 ns window.
- x_max_stable is found by a 12-step bisection on env(45..55 ns) / env(15..25 ns).

Growth of the ring, env(19..21 ns) / env(4..6 ns). A ratio above 1 means the ring grows:

| loss | port | x = 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | ring at x = 1.1 (GHz) | x_max_stable |
|---|---|---|---|---|---|---|---|---|
| g | terminated | 0.0004 | 0.0009 | 0.0023 | 0.0059 | 0.015 | 1.969 | 1.630 |
| g | RF_IN open | 0.029 | 0.11 | 0.39 | **1.44** | **5.3** | 2.179 | **1.072** |
| g | RF_IN shorted | 0.012 | 0.031 | 0.078 | 0.20 | 0.50 | 1.847 | 1.258 |
| g | RF_OUT open | 0.028 | 0.10 | 0.37 | **1.35** | **5.1** | 2.179 | **1.072** |
| rs | terminated | 0.0001 | 0.0004 | 0.0009 | 0.0025 | 0.0067 | 1.966 | 1.638 |
| rs | RF_IN open | 0.66 | **2.5** | **9.1** | **34** | **127** | 2.165 | **0.831** |
| rs | RF_IN shorted | 0.0054 | 0.014 | 0.036 | 0.094 | 0.24 | 1.906 | 1.341 |
| rs | RF_OUT open | 0.66 | **2.4** | **9.1** | **33** | **118** | 2.165 | **0.831** |

The case's hand figures check out. With RF_IN open, n1 holds Ct + C12 = 1.83 pF, so it tunes to
2.15 GHz by the formula 1/(2 pi sqrt(L C)); the simulated ring is at 2.165..2.179 GHz. The Ce damping that goes away is
1/Rp = 2.08 mS.

The case's net conductance of -0.7 mS at x = 1.1 comes from a Qu held constant over frequency,
that is Gloss proportional to 1/f: 2.74 - 3.41 mS at 2.15 GHz. It is not the series-R model. The
three models give at 2.15 GHz:

| loss model | net conductance at x = 1.1 |
|---|---|
| g | -0.31 mS |
| constant Qu | -0.67 mS |
| rs | -1.01 mS (Gloss = 2.40 mS) |

**Verdict: holds.** With one port open, the filter oscillates at 2.17 GHz at x = 1.1 in both loss
models, and that x is inside the window [0.77, 1.26].

- g model: the filter is stable up to x = 1.07, so x = 0.9 still decays (ratio 0.11).
- rs model: the limit is x = 0.83, so the case's "even x = 0.9 oscillates" holds (ratio 2.5).
  Of the window [0.77, 1.26], only 0.77..0.83 stays stable with the antenna unplugged.
- A shorted RF_IN is safe in both models (x_max_stable 1.26 and 1.34). n1 keeps Ce to ground, so
  it detunes only a little (ring at 1.85..1.91 GHz) and stays coupled to port 2's damping.

The real spiral's loss falls with frequency somewhere between the g and rs models (f^-1 to f^-2).
The generator's |Gneg| rises with frequency (architecture 3.3: about +5 % from 1.9 to 2.15 GHz at
gm = 0.5 w (C1 + C2)). Both point toward the rs result.

No row of the specification and no bench in section 7 runs with a port open: the kick bench keeps
both ports in 50 ohm, so this oscillation is invisible to sign-off.

## Case 2: no fixed bias covers the metal corners

**Hand calculation** (`spiral_qu` in run_review2.py). Qu = 9 at tt 22 C, with all of the spiral's
loss taken as metal loss. Three ways to scale it:

- dc: Rs proportional to rsh (1 + 0.0038 (T - 22)).
- Skin effect: the strip resistance of the Yue-Wong pi-model, rho / (delta (1 - exp(-t/delta))), at
  1.9 GHz. At tt 22 C, delta = 2.10 um against t = 3 um, so Rac/Rdc = 1.88. The corner's rsh is
  then read either as resistivity at t = 3 um (skin_rho, the reading of architecture 3.4) or as
  thickness at the typical resistivity (skin_t).

| Qu at 100 C | dc | skin_rho | skin_t | case |
|---|---|---|---|---|
| ss (14.5 mohm/sq) | 5.27 | 6.02 | 6.38 | 5.7 |
| tt (11 mohm/sq) | 6.94 | 7.43 | 7.43 | |
| ff (7.5 mohm/sq) | 10.18 | 9.83 | 8.74 | 9.2 |
| loss ratio ss/ff | 1.93 | 1.63 | 1.37 | 1.61 |

Skin effect does change the ratio. It compresses 1.93 to 1.63 when the corner moves the
resistivity, and to 1.37 when it moves the thickness. The case's 1.6 matches skin_rho; its absolute
Qu values are 5 to 7 % lower.

**Run.** `window_x.sp`: x = 0.60..1.45 in steps of 0.01 at each Qu, with .ac and the kick. The edges
are interpolated.

| scaling | x window ss | x window ff | Gneg floor at ss | Gneg ceiling at ff | one Gneg for both |
|---|---|---|---|---|---|
| dc | [0.862, 1.153] | [0.734, 1.295] | 4.57 mS | 3.55 mS | none, gap 1.02 mS |
| skin_rho | [0.843, 1.175] | [0.743, 1.285] | 3.91 mS | 3.65 mS | none, gap 0.26 mS |
| skin_t | [0.833, 1.185] | [0.771, 1.253] | 3.65 mS | 4.00 mS | 3.65..4.00 mS (±4.6 %) |
| case (5.7 / 9.2) | [0.851, 1.165] | [0.759, 1.267] | 4.17 mS | 3.84 mS | none, gap 0.32 mS |

The case's own chain reproduces exactly. The IL floor at Qu 5.7 is x = 0.851. The same Gneg at
Qu 9.2 gives x = 0.851 × 4.90 / 3.04 = 1.37, above that corner's kick ceiling of 1.267.

**Verdict: holds**, under the plan's own spiral model (skin_rho). At 100 C no single Gneg meets
both IL at ss and the kick at ff. The gap is 0.26 mS, 8 % of Gloss: smaller than the case implies,
but real.

The verdict rests on two assumptions:

- **Thickness reading.** If the corner spread were in thickness, a 0.35 mS band would fit. That
  band has nothing left for MOS corners or mismatch.
- **Metal share of the loss.** If more than 14 % of the spiral's loss at tt 22 C is not metal loss
  (substrate, eddy), the skin_rho gap closes, from the window width: 3.10 mS × (9/6.02 - 9/9.83) × m <= 1.54 mS
  needs the metal share m <= 0.86.

Aside: with skin depth, the plan's temperature spread R(100 C)/R(-30 C) at tt is 10.53/7.43 = 1.42,
not 1.62 (architecture 3.2 uses dc scaling).

## Case 3: each bench may search its own trim code

**Run.** `window_x.sp` at Qu = 9, g model.

| x | peak S21 (dB) | IL row (>= -3 dB) | residual_pct | kick row (<= 1 %) |
|---|---|---|---|---|
| 0.74 | -3.30 | fail | 0.004 | pass |
| 1.30 | +5.59 | pass | 1.51 | fail |

**Verdict: holds.** The window at Qu = 9 is [0.765, 1.261], 0.50 wide in x (1.54 mS). Adjacent codes
0.56 apart can both miss it. An sp bench that searches its own code then passes IL at x = 1.30,
and a kick bench that searches its own code passes at x = 0.74: every row passes, yet no single
code meets both.

The window narrows to 0.39 at Qu = 7 (100 C). A code step above that leaves this gap open at some
temperature even with one shared code. The benches must use one code, found once at 22 C and kept
(architecture 3.2 (b)).

## Case 4: the kick read at a beat null

**Run.** `case4_beat.sp`. The 220 MHz variant of the synthesis:

- k12 = 0.0819 and Qe = 12.21, giving Ce = 0.602 pF, C12 = 0.192 pF and Ct = 1.614 pF.
- Every capacitor is scaled by (1.9/1.83)^2, so the tanks sit at 1.83 GHz: Ct = 1.740 pF,
  C12 = 0.206 pF, Ce = 0.649 pF.
- x = 1.00..1.60 in steps of 0.01, kick run to 30 ns.
- x_design is the largest x with residual_pct <= 1 %.
- At x_design: each mode is kicked on its own (equal or opposite pulses at n1 and n2) to get its
  decay rate, and the port kick's envelope is taken from its half-cycle peaks.

| loss | x_design | residual_pct 19.5..20.5 ns | largest 19.5..30 ns | at | even mode | odd mode |
|---|---|---|---|---|---|---|
| g | 1.34 | 0.915 % | 0.915 % | 19.70 ns | 1.908 GHz, 0.350/ns | 1.756 GHz, 0.228/ns |
| rs | 1.50 | 0.922 % | **1.176 %** | 21.58 ns | 1.903 GHz, 0.230/ns | 1.747 GHz, 0.233/ns |

The beat is 152..155 MHz, so the third null falls at 19.3..19.7 ns, close to the case's 20 ns.

Envelope nulls of the port kick, in % of the first maximum:

| loss | null at 6.6 ns (peak before / after) | about 13 ns | about 19.5 ns |
|---|---|---|---|
| g | 8.0 (86.7 / 16.4) | 3.24 (12.1 / 3.28): about a 1 % dip | none: monotonic decay from 14 ns |
| rs | 7.2 (84.6 / 22.7) | 1.57 (20.0 / 5.17) | 0.37 (4.38 / 1.18) |

**g model.** The modes damp differently (0.350 against 0.228/ns). The difference comes from the
ports. The even mode runs without C12's capacitance, so its node capacitance is smaller, and at its
higher frequency Ce passes more of the 50 ohm load. By 20 ns the even mode has fallen to 9 % of the
odd one and the nulls have filled. In all 52 runs up to x = 1.51, the largest ring in 19.5..30 ns is
the figure at 19.5..20.5 ns. From x = 1.52 on, where the nine exceptions lie, the
residual is already above 5 %, near oscillation.

**rs model.** The spiral's loss is lower at the even mode's higher frequency, which cancels the
port's extra damping. The modes damp within 0.003/ns of each other and the nulls stay deep. The
window 19.5..20.5 ns starts on the null at 19.49 ns and reads 0.92 %. The ring peaks at 1.18 % at
21.6 ns, after the bench's 21 ns stop. In 57 of 61 rs runs the ring after 20.5 ns is larger.

**Verdict: partly.**

- **What holds.** The mechanism is real when the two modes damp alike: with rs, a ring of 1.18 %
  passes at 0.92 %. With g it does not happen, because the nulls fill in.
- **What is wrong.** The size: the under-read is 1.28×, not the case's 2.2× (0.9 % to 2.0 %). The
  slow mode decays at 0.23/ns, not 0.195/ns.
- **What decides it.** Whether the nulls survive depends on how the real spiral's loss and Gneg
  vary with frequency, which the hand model cannot settle. Reading the largest |v| over at least one
  beat period (1/df = 6.6 ns, e.g. 19.5..27 ns) removes the dependence.
