# negres: the loss-compensation generator pair

Cell `negres` holds the two negative-conductance generators of the filter (one per resonator node, N1 and
N2), their tail DAC and the shared bias. The user trims the filter once at 22 C by the static code on
QT0..QT6, and the code then stays. Schematic: build/negres/negres.spice, written by `tatra netlist negres
designs/negres.yaml`; layout: build/negres/negres.gds, written by `python -m tatra.layout.negres
designs/negres.yaml`; sizing: `make negres-design` (`tatra negres --filter designs/bpf.yaml`).

| port | what |
|---|---|
| N1, N2 | the resonator nodes; each sits at VDD in DC through its spiral |
| VDD, VSS | 1.2 V supply; VSS is also the substrate |
| QT0 .. QT6 | the trim code, QT0 the least bit; tie each to VDD (1) or VSS (0) |

## Circuit

Each generator is the modified common-source capacitive-feedback stage: NMOS M1 with its drain on the
cell's own supply node VNR (see below), C1 from the resonator node to the source S, C2 from S to VSS and
the tail current into S. The gate is fed
from the node through a small rppd (RGA, RGB) that rolls Gneg off above the passband (see Band limit).

The tail of each generator is a DAC mirrored from one reference diode XM3. Its current comes from VNR
through rppd XRREF and two diode-connected weak-inversion NMOS stacked on XM3 (XMS0, XMS1), so that it
rises with temperature as the spiral's loss does (see Tracking bias). A base of always-on mirror fingers (XM2A, XM2B) carries the least current, and bit n adds 2^n
unit fingers (XM2A<n>) through a series switch (XSWA<n>) whose gate is the code pin QT<n>. The current
per generator is Iunit x (base + code), so Gneg rises with the code at every corner as long as the
generator stays on the rising branch (DR-5). The switch sits between S and its bit's mirror drain, so an
open bit's mirror falls into triode and carries nothing; a closed switch drops about 30 mV at the unit
current, small against the mirror's 0.6 V of headroom.

## Own supply node

The drains and the reference sit on VNR, which four cap_cmim of 75 um (XCS1 to XCS4, 33.8 pF) close to
VSS and two rppd bars of 20 x 0.5 um (XRS1, XRS2, about 10 ohm each) feed from VDD. We first had the
drains on VDD, behind the bench's 1 nH bond wire. The generators' RF current then made a voltage on that
lead, which coupled the two resonators and fed the reference: on bpf's schematic at tt 22 C at code 38,
the bond took the bandwidth from 167.6 to 125.7 MHz and peak S21 from -1.73 to +0.40 dB (DR-22).

The sizer (tatra.negres.dac.supply_node) takes the least number of 75 um decaps whose reactance at f0 is
at most a quarter of the bond's (2.5 against 11.9 ohm), and bars whose resistance, sqrt(L/C) = 5.4 ohm,
damps the bond and the decaps to a Q of about 1: two bars give 5.0 ohm, a Q of 1.1 at the 866 MHz
resonance. We checked the rule on the schematic before the pair was re-sized (negres of b304729 with the
node added, `signoff sim signoff/bpf.toml sp --schematic --corner tt --at temp=22 --at
qt_code=20,30,33,38,44,50 --at lbond=1e-9` and the same with `lbond=1e-12`, bars sized for Q 1). At code
44 the bond changed the bandwidth and peak S21 by:

| decaps on VNR | bandwidth, 1 nH against 1 pH | peak S21, 1 nH against 1 pH |
|---|---|---|
| none (drains on VDD) | 114.2 against 165.3 MHz (-31 %) | +1.79 against -0.97 dB |
| 2 | 176.6 against 173.0 MHz (+2.1 %) | -2.36 against -2.23 dB |
| 4 | 172.4 against 169.7 MHz (+1.6 %) | -1.70 against -1.66 dB |
| 6 | 170.4 against 169.2 MHz (+0.7 %) | -1.55 against -1.55 dB |
| 8 | 169.1 against 168.2 MHz (+0.6 %) | -1.39 against -1.39 dB |

On the re-sized filter at its tt 22 C trim code (39) the bond gives 198.1 MHz at -0.73 dB against 195.3
MHz at -0.69 dB with 1 pH, 1.4 % and 0.04 dB apart, inside the 3 % and 0.3 dB we asked for (`make
bpf-trim-study`, doc/bpf_sizing.md). The bars carry the whole pair's current: at the worst point (ss
100 C at the ss trim code) about 4.8 mA, a drop of about 24 mV, so the drains sit that much below the
gates (1.173 V on the sizer's DC model). The reference has only a few hundred millivolts across its own
rppd, so the drop lowers its current by a few percent; the sizer's DC model (tatra.negres.bias) feeds the
drop back into the reference, and the trim takes the rest.

## Derivation

Nodal analysis at the source (tatra.negres.derive, sympy), with C1' = C1 + Cgs (overlap included),
C2' = C2 + Csb (source junction included), G = gmb + gds + go (go: the tail's output conductance), Cgd to
AC ground, s = jw:

    Yin = s C1' (s C2' + G) / (s (C1' + C2') + gm + G) + s Cgd

    Gneg = Re(Yin) = w^2 C1' (C1' G - C2' gm) / (w^2 (C1' + C2')^2 + (gm + G)^2)

    Cadd = Im(Yin)/w

With G = Cgd = 0 these reduce to Gneg = -gm w^2 C1 C2 / (gm^2 + w^2 (C1 + C2)^2) and
Cadd = C1 C2/(C1 + C2) / (1 + (gm/(w (C1 + C2)))^2). |Gneg| peaks at gm = w (C1 + C2), so we keep
a = gm / (w (C1' + C2')) at 0.5 or less at the operating points (DR-5). G costs compensation: at the sized
point, gds, gmb and go lower |Gneg| by about a fifth against the plain formula, which is why the sizer uses
the exact form.

With the gate rppd Rg, C1 stays on the node while Cgs and Cgd sit behind Rg, and the gate and source
nodes are solved together (derive.derivation_gated). The gate's RC lags gm's drive at high frequency, so
Gneg falls off above the passband and changes sign where the lag is large. Rg going to zero gives the
form above back (tests/test_derive.py).

Check against ngspice (tests/test_derive.py): one generator of W = 200 um, L = 130 nm, C1 = C2 = 1.9 pF,
1.3 mA ideal tail, tt 27 C, .ac at 1.9 GHz. The derivation gives Gneg = -3.185 mS and Cadd = 0.953 pF
from the device's own operating point; ngspice gives -3.213 mS and 0.964 pF (0.9 % and 1.1 %).

## Tracking bias

The trim sets the code once at 22 C, so the generators' Gneg has to follow the spiral's loss from -30 to
100 C at that code. The loss rises about 1.4 times over that span, and at a fixed current gm/I falls with
temperature, so the tail current has to rise about 1.5 to 1.7 times from 22 to 100 C and fall to about
0.72 at -30 C (studies/tracking/results.md, first table: the current that keeps the compensated Q at each
corner, and the range that keeps x between the hand model's IL floor and decay ceiling). The first cell's
rppd mirror holds its current flat, so x fell from 1.14 at -30 C to 0.56 at 100 C.

We use the two kinds of device the specification gives us for a bias, sg13_lv_nmos and rppd. The
reference current is

    Iref = (VDD - V_NB - Vgs_S0 - Vgs_S1) / R

where V_NB is the mirror diode at the DAC's density (about 8 uA/um at L = 1 um, which happens to be close
to that device's zero-temperature-coefficient point) and the two stacked diodes run in weak inversion
(0.1 uA/um at L = 300 nm), where each Vgs falls by about 0.9 mV/K (the sizer's table). Only about 0.2 V is left across R at
22 C, so the falling stack voltage raises the current strongly: the sizer's equation gives 1.40 at 100 C
and 0.72 at -30 C at tt, and ngspice gives 1.42 and 0.71 for the drawn branch (tests/test_reference.py,
which holds the equation's slopes within 4 % of ngspice at tt, ss and ff). A resistor-fed stack has a
single operating point, so it needs no start-up circuit; bench startup shows it coming up from VDD = 0.

The price is that the slope depends on the MOS corner and on the supply. The stack's Vgs moves with the
threshold, and with only 0.2 V across R, the ss corner (higher threshold) has a steeper slope and about
half the current of tt, ff a shallower one and 1.5 times the current. The DAC therefore covers a wider
span than the flat mirror needed, which takes a seventh bit (QT6). The current moves about 3.5 % per 1 %
of supply at 22 C (0.68 at 1.08 V and 1.37 at 1.32 V at tt), which the trim absorbs when it is run at the
part's own supply, but a supply that drifts after the trim moves x with it.

We tried the obvious alternatives first (studies/tracking/run_tracking.py, all on the same mirror diode):

| reference | I(100 C)/I(22 C) at tt, ss, ff | I(-30 C)/I(22 C) | I at 1.08 / 1.32 V | verdict |
|---|---|---|---|---|
| rppd mirror of the first cell | 0.97, 0.97, 0.96 | 1.02 | 0.85 / 1.15 | flat: x falls 30 % |
| peaking source, dVgs / R (PTAT) | 1.17, 1.16, 1.17 | 0.89 | 0.94 / 1.06 | too shallow for ss 100 C (needs 1.34), and its current leaves through a drain |
| peaking source turned to feed the mirror diode | 1.14, 1.15, 1.14 | 0.90 | 0.88 / 1.11 | too shallow, and the diode on top costs headroom |
| two diodes at the mirror's density against the mirror and one weak-inversion diode | 1.11, 1.15, 1.09 | 0.91 | 0.81 / 1.19 | too shallow |
| one weak-inversion diode on the mirror (L 130 nm) | 1.12, 1.16, 1.09 | 0.91 | 0.77 / 1.24 | too shallow |
| two weak-inversion diodes on the mirror, L 300 nm (the design's length, at 0.2 uA/um) | 1.40, 1.65, 1.27 | 0.60 to 0.81 | 0.68 / 1.36 | inside every main corner's range |
| the same, L 130 nm | 1.66, 2.24, 1.41 | 0.41 to 0.73 | 0.59 / 1.53 | ss too steep both ways |

Every balanced arrangement (as many junctions up as down, so that the threshold cancels) comes out at
about the absolute temperature's own slope, 1.14 to 1.17 here, because a difference of two Vgs at two
densities is close to n kT/q ln(J1/J2). The plan's suggestion, a PTAT current squared in a weak-inversion
translinear loop against a flat rppd reference, would give about 1.17^2 = 1.36 at 100 C with these
devices, just at the edge of what ss needs, and it needs more than NMOS and rppd can give at 1.08 V: a
translinear loop that sources its output into the mirror diode stacks two or three Vgs above V_NB (about
1.0 to 1.2 V), and turning a sink current round into the diode without PMOS takes an amplifier whose
resistor-loaded gain is only 4 to 5 at this supply. A slope steeper than absolute temperature's needs an
absolute voltage in the loop, and with these devices that is either VDD or an unbalanced count of
thresholds, so its price is supply or corner sensitivity. We took the stack, which pays in both, and
hold it to the filter's window with the tracking rows below.

## Sizing for the filter

`tatra negres --filter designs/bpf.yaml` sizes the pair for the filter that `tatra size` wrote. From the
filter's spiral, decaps and the x that its trim target asks at 22 C at each cap model (`synthesis.x_trim`
of the design file, from the solver's network of the schematic), the spiral model gives Gloss at every
corner and temperature and the Gneg each one needs, x times Gloss. The cap corners move the filter off
f0, where the generator gives a little less and the spiral loses a little more, so the trim asks x = 1.00
at wcs and 0.83 at bcs against 0.91 at typical (x at 1.9 GHz). The generator's Gneg is taken on the
schematic's network, with its drain on VNR, the same model the filter's solver uses. Five things are sized
from those needs, with a margin of 11.5 % on each 22 C need (10 % for the spiral model, which no field
solver has checked, and 1.5 % for 3 sigma of mismatch: 30 samples of the first cell at tt 22 C gave 0.30 %
and 0.46 % sigma on Gneg at N1 and N2, 0.59 % on the supply).

1. The core (M1, C1, C2) at the worst need, ss 100 C: the narrowest M1 (in 4-finger steps) whose Gneg
   reaches that need, with gm = 0.4 w (C1' + C2') there, at the specification's 5 mA less the reference.
   A wider core gets there with less current but adds more capacitance to the tanks. Sized at the plan's
   4.5 mA the core is 1080 um wide and no spiral leaves Ct 0.3 pF (DR-17); at 5 mA it is 740 um and the
   filter's worst point draws 4.59 mA on the solver's network, over the 4.5 mA budget (listed on pending).
2. The gate rppd: the resistance at which |Gneg| at 3.5 GHz is 0.7 of |Gneg| at 1.9 GHz at tt 22 C at the
   tt need's current, taken again once the DAC is drawn, since the DAC's drains load the sources.
3. The tracking reference (see Tracking bias): the stack's density, from a short list, whose tracking
   error at -30 and 100 C over the 22 C points lies closest to 1 at its worst, and the rppd that sets
   the reference current at tt 22 C.
4. The DAC, from the needs at 22 C, which is where the trim runs. The spread it must cover comes from the
   metal (Gloss), the MOS corner (Gneg per ampere, and the reference's current, which the stack makes
   about 0.6 of tt's at ss and 1.5 times at ff), the res corner and the cap corner (C1, C2 and the x the
   trim asks), at the three locked corners and at the two crossings with the passives against the
   transistors. Each need, less and more the margin, is a current; divided by the point's mirror current
   relative to tt, the least and the greatest of them set the range. Gneg moves as I^e (e from 0.5 to 1
   here), so one unit at n units of current moves Gneg by about e/n: the base is the least n that keeps
   that step within 3.6 % over the codes each need spans, and the bits then reach the greatest need. Seven
   bits at that step span 5.2 times, a little less than the needs with their margin ask: code 0 lies 9.2 %
   under ff's need and code 127 9.6 % over ss's (the last column below).
5. The supply node (see Own supply node).

The DC model (tatra.negres.bias) takes the mirror's unit current at the table's 0.6 V drain, raises the
base's share for its drains on the generator's source (about 0.7 V, channel-length modulation), and feeds
the drop across the supply rppd back into the reference. Against ngspice on the schematic at tt 22 C it
gives the pair's supply within 0.7 %, 1.8 % and 2.3 % at codes 0, 36 and 127 (tests/test_size.py holds
3 %).

The filter and the pair are sized in turn (`make bpf-design`, then `make negres-design`), since the filter's
tank budget takes the pair's added capacitance and the pair's needs take the filter's spiral; two rounds
leave both design files unchanged.

<!-- negres sizing: begin -->
Written by `tatra negres --filter designs/bpf.yaml -o designs/negres.yaml --doc doc/negres.md --force`.

The core is sized at the filter's worst need, -6.658 mS at ss 100 C, at 2.425 mA per generator (the specification's 5 mA less 0.15 mA for the reference) with gm = 0.4 w (C1' + C2') there.

| part | size |
|---|---|
| generators M1A, M1B | W = 740 um (148 x 5 um), L = 130 nm |
| C1, C2 | cap_cmim 48.075 and 49.505 um square (3.475 and 3.684 pF) |
| gate rppd RGA, RGB | w 20 um, l 0.95 um (15.8 ohm) |
| DAC unit | one finger of 2.435 um, L = 1000 nm |
| DAC | base 25 units, 7 bits (codes 0 to 127), switches 1 um per unit at L = 130 nm |
| reference | 4 units, Iref 74.2 uA, rppd w 1 um, l 9.955 um |
| tracking stack MS0, MS1 | 2 diodes, each W = 1485 um (297 x 5 um), L = 300 nm, 0.05 uA/um at tt 22 C |

The gate rppd is chosen so that |Gneg| at 3.5 GHz is 0.7 of |Gneg| at 1.9 GHz at tt 22 C at the tt trim current.

The DAC is to cover the 22 C needs, each moved by the margin (11.5%) both ways. The base sets the step: over the codes that the needs span, the largest step between adjacent codes is 3.17% of Gneg (ff, code 0 to 1), for a limit of 3.6%; over every code at these points it is 5.05% (ss, code 0 to 1). At the highest code a = gm/(w (C1' + C2')) reaches 0.769 (those codes lie past every need), and |Gneg| rises with the current at every code.

| point (22 C) | Gloss (mS) | Gneg needed (mS) | current needed (mA), less margin to more | mirror current vs tt | code the trim picks | x there | code 0 under, top code over the need |
|---|---|---|---|---|---|---|---|
| tt | 4.729 | -4.317 | 0.993 to 1.342 | 1.000 | 36 | 0.921 | 53.5%, 68.2% |
| ss | 5.528 | -5.516 | 1.207 to 1.713 | 0.607 | 106 | 1.002 | 78.0%, 9.6% |
| ff | 3.869 | -3.220 | 0.750 to 0.986 | 1.477 | 4 | 0.849 | 9.2%, 137.8% |
| ss MOS, passives bcs | 3.869 | -3.220 | 0.636 to 0.832 | 0.659 | 35 | 0.840 | 58.6%, 86.3% |
| ff MOS, passives wcs | 5.528 | -5.516 | 1.396 to 1.985 | 1.322 | 39 | 0.998 | 51.5%, 52.3% |

The reference's current is (VDD - V_NB - the stack's Vgs) / R: the stacked weak-inversion diodes' Vgs falls with temperature, so the mirror's current rises, and the stack's density is the one whose tracking error, x(T)/x(22 C) at each 22 C point's needed current, lies closest to 1 at its worst:

| stack density (uA/um) | worst abs(ln(x(T)/x(22 C))) |
|---|---|
| 0.05 | 0.175 |
| 0.1 | 0.205 |
| 0.2 | 0.251 |
| 0.4 | 0.304 |

Tracking at each 22 C point's own code (the code held, the spiral model's loss at -30 and 100 C):

| point | code | T (C) | current vs 22 C | x at 22 C | x at T | x(T)/x(22 C) |
|---|---|---|---|---|---|---|
| tt | 36 | -30 | 0.740 | 0.921 | 0.927 | 1.007 |
| tt | 36 | 100 | 1.363 | 0.921 | 0.839 | 0.911 |
| ss | 106 | -30 | 0.621 | 1.002 | 0.900 | 0.899 |
| ss | 106 | 100 | 1.571 | 1.002 | 0.966 | 0.964 |
| ff | 4 | -30 | 0.815 | 0.849 | 0.914 | 1.076 |
| ff | 4 | 100 | 1.248 | 0.849 | 0.727 | 0.856 |
| ss MOS, passives bcs | 35 | -30 | 0.615 | 0.840 | 0.692 | 0.824 |
| ss MOS, passives bcs | 35 | 100 | 1.585 | 0.840 | 0.866 | 1.031 |
| ff MOS, passives wcs | 39 | -30 | 0.818 | 0.998 | 1.091 | 1.093 |
| ff MOS, passives wcs | 39 | 100 | 1.251 | 0.998 | 0.839 | 0.841 |

At the worst point, ss 100 C at the ss code 106, the pair and its reference draw 4.59 mA: the budget is 4.5 mA, and this is over it, within the specification's 5 mA.

Predicted at the lowest, middle and highest code, with the reference as drawn:

| corner | T (C) | I low (mA) | Gneg low (mS) | I middle (mA) | Gneg middle (mS) | a middle | I high (mA) | Gneg high (mS) | a high |
|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 0.366 | -1.689 | 1.234 | -4.922 | 0.304 | 2.044 | -6.625 | 0.428 |
| tt | 22 | 0.498 | -2.007 | 1.668 | -5.591 | 0.355 | 2.758 | -7.264 | 0.501 |
| tt | 100 | 0.685 | -2.270 | 2.278 | -5.961 | 0.399 | 3.764 | -7.538 | 0.566 |
| ss | -30 | 0.182 | below the table | 0.622 | -3.172 | 0.178 | 1.038 | -4.743 | 0.259 |
| ss | 22 | 0.295 | -1.212 | 0.998 | -4.210 | 0.233 | 1.660 | -6.045 | 0.338 |
| ss | 100 | 0.467 | -1.628 | 1.567 | -5.107 | 0.290 | 2.598 | -6.962 | 0.414 |
| ff | -30 | 0.608 | -2.702 | 2.027 | -6.243 | 0.466 | 3.344 | -7.574 | 0.652 |
| ff | 22 | 0.750 | -2.924 | 2.488 | -6.502 | 0.511 | 4.099 | -7.658 | 0.718 |
| ff | 100 | 0.945 | -2.972 | 3.117 | -6.508 | 0.547 | 5.138 | -7.473 | 0.769 |
<!-- negres sizing: end -->

## Band limit

The generator's negative conductance does not fall above the passband by itself: without the gate rppd,
|Gneg| at 3.5 GHz is 1.37 times that at 1.9 GHz on the schematic. A lossless reactive load at RF_IN takes
away resonator 1's port damping and can pull its mode up to where the spiral's series loss is smaller
(DR-20). The gate rppd with Cgs and Cgd behind it is a low-pass on the gate's drive. The sizer chooses it
for a roll-off of 0.7 at tt 22 C (12.5 ohm, rppd 20 x 0.69 um), and it costs about 9 % more tail current
at the trim point.

The study (`PYTHONPATH=src .venv/bin/python studies/bandlimit/run_bandlimit.py`, results in
studies/bandlimit/results.md) runs bpf's schematic at tt 22 C with the spiral's pi-model. It ran on the
cell before the tracking bias and the seventh bit, so its codes are that cell's; it was not re-run. Each variant is
trimmed at its own code (the lowest whose peak S21 reaches -1 dB), and then N1 is kicked with RF_OUT in
50 ohm and RF_IN on a lossless load with |Gamma| = 1 at eight phases at f0. The figure is the ring's decay
rate between 5 and 30 ns at N1 and N2 (the slower one), which must be at least 0.05 per ns.

| RF_IN | no gate rppd (code 12) | 12.5 ohm, the design (code 19) | 7.8 ohm (code 16) | 18.7 ohm (code 23) |
|---|---|---|---|---|
| open | 0.113 | 0.102 | 0.108 | 0.098 |
| 45 deg, 10.11 nH | 0.052 | 0.046, fails | 0.050 | 0.045, fails |
| 90 deg, 4.19 nH | -0.035, grows | -0.029, grows | -0.030, grows | -0.023, grows |
| 135 deg, 1.74 nH | -0.110, grows | -0.077, grows | -0.090, grows | -0.055, grows |
| short | 0.193 | 0.184 | 0.189 | 0.180 |
| 225, 270, 315 deg (4.05, 1.68, 0.69 pF) | 0.165 or more | 0.152 or more | 0.158 or more | 0.147 or more |
| both ports 50 ohm | 0.391 | 0.371 | 0.381 | 0.363 |

| cost at the trim code, negres alone | none | 12.5 ohm | 7.8 ohm | 18.7 ohm |
|---|---|---|---|---|
| Gneg at 1.9 / 3.5 / 5 GHz (mS) | -4.11 / -5.65 / +9.3 | -4.19 / -3.15 / +23.0 | -4.15 / -4.30 / +28.1 | -4.21 / -1.07 / +17.8 |
| Cadd at 1.9 GHz (pF) | 2.22 | 2.29 | 2.27 | 2.32 |
| supply of the pair (mA) | 1.63 | 1.87 | 1.77 | 2.01 |

What still grows is written down here and stays on signoff/pending (`brief:design:band_limit`):
- With RF_IN on an inductor of 4.2 nH (90 deg) the ring at 2.06 GHz grows in every variant, and with
  1.7 nH (135 deg) the ring at 2.52 GHz does too. These modes sit just above f0, where an RC on the gate
  hardly acts. At 2.52 GHz the spiral's loss, as a parallel conductance, is about (1.9/2.52)^2 = 0.57 of that at f0, so with
  x = 0.89 the mode sees x of about 1.5 unless |Gneg| falls to about 0.6 of its f0 value there. The gate
  rppd slows the growth (-0.110 to -0.055 per ns from none to 18.7 ohm) but can't stop it.
- At 45 deg (10.1 nH) the design's ring decays at 0.046 per ns, just under the 0.05 limit, while without
  the rppd it decays at 0.052. The rppd costs code here: the trim takes a higher code and more Cadd.
- Rollett's mu is below 1 from 1.90 to 3.66 GHz at the design's trim code (least -0.99 at 3.49 GHz) and
  |S11| is just above 1 at 2.5 and 3.5 GHz. RF_IN thus shows a negative resistance there even with both
  ports in 50 ohm.
- The roll-off row negres_rolloff (at most 0.8 of f0's negative conductance left at 3.5 GHz, at the
  middle code) reads 0.41 to 1.16 on the schematic of this cell over the nine points (`make bpf-study`):
  the middle code carries more current than the trim code, and the 1 nH supply lead adds to Gneg (see
  below). After extraction Gneg at 3.5 GHz is a loss at all nine points, so the row is met there.

A second attempt sized the pair for a roll-off of 0.5 (`--rolloff 0.5`). The filter then re-sized to
1.90 nH with a 1140 um generator and an 11.4 ohm rppd, Gneg at 3.5 GHz turned into a loss, and the
ring with RF_IN open fell to 0.042 per ns, which fails the port-state criterion that the open antenna
port must meet. With 45, 90 and 135 deg still growing, that design was dropped and the 0.7 design kept.
The levers left are the port coupling (a larger Cp pulls resonator 1 less with a reactive load) and a
lower trim target, both sizing choices of `tatra size`.

The supply lead matters to Gneg itself. In the benches the drains see VDD through 1 nH, and on the cell
before the tracking bias that raised |Gneg| at the trim point by 13 % over an ideal supply (-4.14 against -3.66 mS at code 19, tt 22 C,
schematic). A 10 pF decap at the drains turns it into a loss of 20 % (-2.91 mS), 34 pF leaves 3 %
(-3.55 mS). So the sizer, which takes the drains as AC ground, reads the schematic's Gneg about 9 %
low (-3.85 against -4.19 mS at code 19), and the trim code at tt 22 C is 19 rather than the predicted 23.
In bpf both generators share that drain node, which may couple the resonators; that is not measured yet. A decap on the drains, with the
supply's LC damped, is open under `brief:design:supply_decap`.

## Layout

tatra.layout.negres draws the cell from the kit's SG13_dev PCells (nmos, cmim, rppd, ptap1, via_stack)
with the project's reusable generators: tatra.layout.row (common-centroid rows built as a left half and
its exact mirror, each piece naming its mirror twin, with gate straps, risers and strip drops),
tatra.layout.ring (the closed ptap1 guard ring and its ties), tatra.layout.stack (via stacks fitted to
a box, via rows around keep-outs) and tatra.layout.track (track stacks, slit straps). The cell file keeps
only the floor plan and the nets of negres. The cell is 410.26 x 170.02 um (negres.area_um2 = 69752, from
`signoff run signoff/bpf.toml`; 38675 before the supply node's decaps and the re-sizing, 33075 before the
stack and the seventh bit).

              C1A (N1 on its top plate)  |VSS|  C1B (N2)
    +-- ptap1 guard ring (VSS) ------------------------------------------+
    | RGA   gate tracks VSS | G1 | VSS | G2 | VSS                     RGB |   XRREF (VDD to ST0)
    |       D A|B B|A ... B|A A|B D        generators, in quarters        |
    |       tracks VDD | VSS | T1 (S2) | VSS | T2 (S1)                    |
    |       switches over their current sources, C2A | C2B above them     |
    |       D3  DAC row 1: base and bits split in halves, XM3 centre  D4  |
    |       D3  DAC row 2, mirrored in y                               D4  |
    |         D5  XMS0 | XMS1  D6   tracking stack, L 300 nm             |
    |         tracks ST1 | NB, then ST0, out to the right-hand risers    |
    |       VSS band                                                      |
    +---------------------------------------------------------------------+
    QT0 .. QT6 on Metal2 at the left edge

The stack lies under the DAC, folded into as few rows as keep it within the DAC rows' width (two rows
for the 297 fingers of 5 um at L = 300 nm of each diode), each diode's fingers shared evenly between the
rows and each row mirrored with a dummy at each end. Each diode takes its gate through its drain strips in the gate strap, and the
strips drop to three tracks under the row (ST1, NB, ST0). XRREF's foot reaches ST0 on a Metal2 riser
beside the ring, and a second riser joins the stack's NB to the DAC rows' NB line.

The generator row keeps the first layout's scheme: each generator in four quarters, the right half the
left mirrored with A and B swapped, fences of VSS between facing A and B quarters, and each source node
one TopMetal1 strap over its half of the row with a Metal4 VSS shield under it. The DAC sits in two rows
inside the ring. Every bit and the base is split in halves mirrored about the centre, A's half on one
side and B's on the other in the same places, so A's and B's devices share a centroid; a device with an
odd finger count (the base, the one-finger LSB) keeps its odd finger next to the centre, A left and B
right. The switches sit over their current sources. C2 now lies inside the ring over the DAC, its top
plate part of the S strap. The gate rppds sit at the ends of the generator row, between each N strap and
its gate track, because their 20 um width can't pass over the gate risers. tests/test_layout_negres.py
holds every device's centroid (or its twin's mirror) within 5 nm and every port and code pin labelled.

The drains' track is VNR, 6 um wide on Metal2 and Metal3 with Metal1 under it. At each end it rises to
a TopMetal1 strap that runs out over the ring between the two decaps of that side, outside the ring, and
the bars XRS1 and XRS2 stand beyond the right-hand decaps with the VDD port at their far ends. From the
drains to the decaps' plates VNR has 0.24 ohm (mean over the 296 drain terminals, 0.17 to 0.29; the
resistor network of the pex netlist solved with 1 A spread over the drains), against the decaps' 2.5 ohm
at f0.

On the design before this re-sizing, after extraction the cell gave less |Gneg| than its schematic, most at the low codes (tt 22 C, ngspice
on Magic's rc extraction against the schematic, N1, from the runs of `make negres-study` and `make
bpf-study`): 44 % less at code 0 (-1.15 against -2.07 mS), 17 % at code 38 (-3.78 against -4.54 mS),
2.2 % at code 127 (-7.97 against -8.15 mS). On the first cell (six bits, no stack) setting each net's
wiring resistance near zero in turn gave back most on the gate path (part of it Magic's contact
resistance at the rppd's ends, which the kit's rppd model already holds in its end term), then the
wiring capacitance, then S, N, VDD and VSS; that breakdown was not repeated on this layout. The trim
takes the loss back with a higher code, but the step at the lowest codes grows past the 4 % row (see
below).

## Over corners and temperature, after extraction

The table below was run on the pair as it stood before the filter's bandwidth repair (commit b304729:
a 820 um core, DAC base 31 of 1.79 um units, drains on VDD, the -1 dB trim target), and was not run
again on the re-sized pair; `make negres-study` remakes it. The crossings and the sign-off rows at the
end are from the re-sized pair.

The table takes the trim as it would run at test: at 22 C, the lowest code whose simulated |Gneg| at N1
reaches the need of that corner (from the spiral model and the -1 dB trim target), and that code kept at
-30 and 100 C. x = |Gneg| / Gloss. The last two columns are the generator drawn and netlisted at twice its
width at the same tail (DR-6; `make nr2x`, then `-D build=build/nr2x`). Table written by `make
negres-study` (tatra.negres.study).

<!-- negres table: begin -->
Runs: signoff sim signoff/bpf.toml rneg --corner tt,ss,ff --at temp=-30,22,100 --at sweep=1 --samples 0 -j 6 (extracted negres), then the same with -D build=build/nr2x, on 2026-12-23. Gloss and the need from the spiral model of designs/bpf.yaml.

| corner | T (C) | Gneg N1 at 0 / 64 / 127 (mS) | Idd at 0 / 64 / 127 (mA) | Cadd N1 at 64 (pF) | Gloss (mS) | need (mS) | code (22 C trim) | Gneg N1 there (mS) | x | x(T)/x(22 C) | code, 2 x W | x, 2 x W |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | -0.715 / -4.217 / -6.643 | 0.687 / 1.931 / 3.148 | 2.750 | 3.996 | -3.472 | 44 | -3.256 | 0.815 | 0.909 | 118 | 0.509 |
| tt | 22 | -1.154 / -5.250 / -7.972 | 0.954 / 2.690 / 4.387 | 2.731 | 4.621 | -4.097 | 44 | -4.141 | 0.896 | 1.000 | 118 | 0.892 |
| tt | 100 | -1.505 / -6.044 / -8.946 | 1.333 / 3.774 / 6.158 | 2.711 | 5.530 | -5.005 | 44 | -4.832 | 0.874 | 0.975 | 118 | 1.025 |
| ss | -30 | 0.431 / -1.668 / -3.381 | 0.315 / 0.881 / 1.437 | 2.918 | 4.643 | -4.125 | 117 | -3.129 | 0.674 | 0.741 | none | - |
| ss | 22 | -0.100 / -2.997 / -5.244 | 0.535 / 1.504 / 2.454 | 2.924 | 5.412 | -4.893 | 117 | -4.919 | 0.909 | 1.000 | none | - |
| ss | 100 | -0.638 / -4.293 / -6.972 | 0.882 / 2.491 / 4.067 | 2.920 | 6.533 | -6.014 | 117 | -6.594 | 1.009 | 1.110 | none | - |
| ff | -30 | -2.165 / -6.788 / -9.429 | 1.197 / 3.374 / 5.499 | 2.509 | 3.297 | -2.766 | 8 | -2.913 | 0.883 | 1.024 | 56 | 0.723 |
| ff | 22 | -2.441 / -7.420 / -10.100 | 1.482 / 4.191 / 6.834 | 2.475 | 3.772 | -3.240 | 8 | -3.253 | 0.863 | 1.000 | 56 | 0.867 |
| ff | 100 | -2.550 / -7.707 / -10.388 | 1.869 / 5.297 / 8.643 | 2.453 | 4.458 | -3.927 | 8 | -3.393 | 0.761 | 0.882 | 56 | 0.792 |
<!-- negres table: end -->

What the table says:
- The trim lands at codes 44 (tt), 117 (ss) and 8 (ff) after extraction, against 38, 103 and 6 predicted
  by the sizer: the extracted cell gives less |Gneg| per code, most at the low currents. x at 22 C is
  then 0.86 to 0.91. At ss the trim uses 117 of the 127 codes, which leaves little for the model's error.
- Held at that code, x follows the spiral's loss. At tt it is 0.815 at -30 C and 0.874 at 100 C
  (x(T)/x(22 C) 0.909 and 0.975), at ff 0.883 and 0.761 (1.024 and 0.882), inside the hand model's
  window at every temperature. The first cell's flat mirror gave 1.14 to 1.17 at -30 C and 0.56 to 0.61
  at 100 C at the same three corners.
- At ss the slope is steeper (see Tracking bias): x is 1.009 at 100 C (1.110), just under that corner's
  decay ceiling of 1.05, and 0.674 at -30 C (0.741), under its IL floor of 0.72, so the filter would
  lose more than 3 dB at ss -30 C. That point misses the tracking row (band 0.87 to 1.13) and is on
  signoff/pending.
- The two generators differ by 0.7 to 4.0 % over the nine points (ss -30 C the largest), A the stronger.
- The table gives the pair's supply at codes 0, 64 and 127 (rneg takes its operating point there
  only). The filter's worst point, ss 100 C at the ss code, is held by the op bench (see Sign-off).
- The added capacitance is 2.45 to 2.92 pF per node after extraction, about 0.45 pF above the
  schematic's (2.26 pF at tt 22 C): the tank budget of bpf's layout must carry it.
- The doubled generator (last two columns, DR-6) is discussed below the crossings.

## Crossings

The corners of the specification move the MOS, res, cap and metal together. Architecture section 7 adds
crossings, run once outside CI from studies/crossings/negres.toml (`make crossings`): ss at -30 C, ff at
1.08 V, and the passives against the transistors (ss MOS with res, cap and metal at their best case, ff
MOS with them at their worst). Each is trimmed at its own 22 C code and that code held. The band is the
one of the tracking rows.

<!-- negres crossings: begin -->
Runs: signoff sim studies/crossings/negres.toml rneg --corner ss,ff_low,ss_bcs,ff_wcs --at temp=-30,22,100 --samples 0 -j 8 (extracted negres) on 2026-12-23.

| crossing | T (C) | trim code at 22 C | x(T)/x(22 C), N1 and N2 | inside 0.87 to 1.13 |
|---|---|---|---|---|
| ss MOS and passives, -30 C | -30 | none | no code reaches the 22 C need | no |
| ff MOS and passives at 1.08 V | -30 | 28.7 | 0.948 to 0.950 | yes |
| ff MOS and passives at 1.08 V | 100 | 28.7 | 0.946 to 0.947 | yes |
| ss MOS, passives and metal bcs | -30 | 57.3 | 0.763 to 0.766 | no |
| ss MOS, passives and metal bcs | 100 | 57.3 | 1.088 to 1.090 | yes |
| ff MOS, passives and metal wcs | -30 | 60.9 | 1.058 to 1.060 | yes |
| ff MOS, passives and metal wcs | 100 | 60.9 | 0.864 to 0.864 | no |
<!-- negres crossings: end -->

The crossings were run again on the re-sized pair. ff at 1.08 V tracks well (0.946 to 0.950): its lower
supply leaves less across the rppd, which steepens ff's otherwise shallow slope. ss MOS with the least
lossy passives has the ss slope where the spiral's loss rises least, so x(T)/x(22 C) falls to 0.763 at
-30 C and rises to 1.089 at 100 C. ff MOS with the lossiest passives sits at 0.864 at 100 C, just under
the band, and 1.059 at -30 C. At ss -30 C no code reaches ss's 22 C need after extraction, as in the
tracking rows. The two misses are listed under `brief:design:tracking_crossings`; ss at -30 C is a
corner of the specification and its row stands on pending.

Bench startup ran at the same crossings on the extracted cell (`make crossings`, same day): the reference
ends within 0.0043 % of its operating point at every one (ss -30 C the slowest). Its current at 1.08 V is
0.49 to 0.82 of that at 1.2 V and at 1.32 V 1.19 to 1.69 times, the ends at ss MOS with bcs passives,
-30 C, outside the 0.6 and 1.5 of the supply rows there.

## The doubled generator (DR-6)

The last two columns of the corner table are the generator drawn and netlisted at twice its width at the
same tail (`make nr2x`, then `-D build=build/nr2x`), trimmed as in production: the lowest code whose
|Gneg| at 22 C reaches the need. The wide core already runs in moderate to weak inversion, where more
width adds little gm but adds Cgs, Cgd and, after extraction, wiring, so at the low codes the doubled
pair is a loss (+4.87 mS at code 0 at tt 22 C) and it reaches the need only near the top of the code.
At tt the trim takes code 118 and x then runs from 0.51 at -30 C to 1.03 at 100 C, because the current
that the stack raises with temperature now moves the doubled pair along a much steeper part of its
curve. At ff the trim takes code 56 and x is 0.72, 0.87 and 0.79 at -30, 22 and 100 C. At ss no code
reaches the need (-4.89 mS; the most is +0.14 mS at code 127). A doubled generator
therefore shows as too little compensation at 22 C and too much at 100 C, not as an oscillation at 22
C, and the faults nr_width_doubled and nr_width_doubled_mc, which are to fail the stability rows, will
need that analysis when bench kick exists.

## Sign-off of the cell

`signoff run signoff/bpf.toml -j 6`, 2026-12-23, on the re-sized pair and its layout (drc, lvs and pex
in the first run, the spec rows again with `--only spec` once the rneg measure printed its other figures
where the tracking has no trim code): drc, lvs and pex of negres pass (Magic's extraction with
parasitics "rc"; the kit's full KLayout deck; density and antenna rules are not run), and fault
guard_ring_gap is caught. Sign-off's corner runs of bench rneg sweep the binary carries and every fourth
code (41 codes) with a 22 C pass of the same codes away from 22 C, and take the supply at codes 0, 64
and 127 only; the 30 mismatch samples at tt sweep the 15 carry codes. `make negres-study` sweeps every
code.

| row | limit | worst | where |
|---|---|---|---|
| negres_gneg_n1 | -6.430 to -4.752 mS (15 % about the sizer's -5.591 mS, code 64) | -4.619 mS, missed | tt 22 C |
| negres_gneg_n2 | the same | -4.561 mS, missed | tt 22 C |
| negres_match | at most 5 % | 3.20 % | ss -30 C |
| negres_match_mc | at most 5 % | 3.67 % | tt 22 C, sample 13 of 30 |
| negres_rising | least step at least 0 | 0.216 % | ff 100 C |
| negres_rising_mc | least carry step at least 0 | 0.290 % | tt 22 C, sample 24 |
| negres_step | at most 4 % | 1322.9 %, missed | ss -30 C, code 0 to 1 |
| negres_rolloff | at most 0.8 | 0.536 | ff 100 C |
| negres_tracking_low | x(T)/x(22 C) at least 0.87 | 0.882 at ff 100 C; no value at ss, missed | ss -30 and 100 C |
| negres_tracking_high | x(T)/x(22 C) at most 1.13 | 1.034 at ff -30 C; no value at ss, missed | ss -30 and 100 C |
| negres_startup | within 1 % of the operating point 0.9 us after a 100 ns ramp | 0.0043 % | ss -30 C |
| negres_supply_low | current at 1.08 V at least 0.6 of that at 1.2 V | 0.633 | ss 22 C |
| negres_supply_high | current at 1.32 V at most 1.5 of that at 1.2 V | 1.437 | ss 22 C |
| supply_worst (bpf, schematic) | at most 4.5 mA at ss 100 C at the ss trim code 116 | 4.81 mA, missed | ss 100 C |

After extraction the cell gives 16 % less |Gneg| at code 64 at tt 22 C than its schematic (-4.619 against
-5.487 mS, the latter from bench rneg on the schematic in `make bpf-study`; the sizer's model says -5.591),
so the trim codes rise: tt trims at code 56.8 and ff at 14.5 (the schematic at 39 and 6), and at ss no
code reaches the need (-4.898 mS at code 127 against -5.516 mS), which leaves the tracking rows without a
value there. The extraction's loss belongs in the sizer before bpf's layout (`brief:design:dac_reach`).

The misses stand on signoff/pending with their figures. At ss the lowest codes barely generate after
extraction, which is what the step row reads. The supply rows hold at every corner on the re-sized reference
(0.633 and 1.437 at ss 22 C); we have not separated what moved them.

The startup bench reads the reference through a replica of the mirror diode held at NB, because the
extracted netlist renumbers XM3's fingers; on the schematic the replica reads XM3's own current within
0.01 % (tests/test_measure_startup.py).

