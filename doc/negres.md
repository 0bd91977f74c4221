# negres: the loss-compensation generator pair

Cell `negres` holds the two negative-conductance generators of the filter (one per resonator node, N1 and
N2), their tail DAC and the shared bias. The user trims the filter once at 22 C by the static code on
QT0..QT5, and the code then stays. Schematic: build/negres/negres.spice, written by `tatra netlist negres
designs/negres.yaml`; layout: build/negres/negres.gds, written by `python -m tatra.layout.negres
designs/negres.yaml`; sizing: `make negres-design` (`tatra negres --filter designs/bpf.yaml`).

| port | what |
|---|---|
| N1, N2 | the resonator nodes; each sits at VDD in DC through its spiral |
| VDD, VSS | 1.2 V supply; VSS is also the substrate |
| QT0 .. QT5 | the trim code, QT0 the least bit; tie each to VDD (1) or VSS (0) |

## Circuit

Each generator is the modified common-source capacitive-feedback stage: NMOS M1 with its drain at VDD, C1
from the resonator node to the source S, C2 from S to VSS and the tail current into S. The gate is fed
from the node through a small rppd (RGA, RGB) that rolls Gneg off above the passband (see Band limit).

The tail of each generator is a DAC mirrored from one reference diode (XM3, fed from VDD through rppd
XRREF). A base of always-on mirror fingers (XM2A, XM2B) carries the least current, and bit n adds 2^n
unit fingers (XM2A<n>) through a series switch (XSWA<n>) whose gate is the code pin QT<n>. The current
per generator is Iunit x (base + code), so Gneg rises with the code at every corner as long as the
generator stays on the rising branch (DR-5). The switch sits between S and its bit's mirror drain, so an
open bit's mirror falls into triode and carries nothing; a closed switch drops about 30 mV at the unit
current, small against the mirror's 0.6 V of headroom.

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

## Sizing for the filter

`tatra negres --filter designs/bpf.yaml` sizes the pair for the filter that `tatra size` wrote. From the
filter's spiral, decaps and trim target (the compensated Q at which peak S21 is -1 dB), the spiral model
gives Gloss at every corner and temperature and the Gneg each one needs, x = 1 - Qu/Qu,trim. Three things
are sized from those needs, each with a margin of 11.5 % on the need (10 % for the spiral model, which no
field solver has checked, and 1.5 % for 3 sigma of mismatch: 30 samples of the first cell at tt 22 C gave
0.30 % and 0.46 % sigma on Gneg at N1 and N2, 0.59 % on the supply).

1. The core (M1, C1, C2) at the worst need, ss 100 C, with the filter's 4.5 mA budget there less the
   reference: the narrowest M1 (in 4-finger steps) whose Gneg reaches that need with gm = 0.4 w (C1' + C2')
   at that point. A wide device in moderate inversion reaches a given Gneg with the least current, which
   is what DR-17 asks of the worst point.
2. The gate rppd: the resistance at which |Gneg| at 3.5 GHz is 0.7 of |Gneg| at 1.9 GHz at tt 22 C at the
   tt trim current, with the core re-sized for its cost.
3. The DAC, from the needs at 22 C, which is where the trim runs. The spread it must cover comes from the
   metal (Gloss), the MOS corner (Gneg per ampere), the res corner (the reference current through rppd,
   +-10 %) and the cap corner (C1 and C2), at the three locked corners and at the two crossings with the
   passives against the transistors. Each need, less and more the margin, is a current; divided by the
   point's mirror current relative to tt, the least and the greatest of them set the range. Gneg moves as
   I^e (e from 0.5 to 1 here), so one unit at n units of current moves Gneg by about e/n: the base is the
   least n that keeps that step within 3 % at the lowest need, and the bits then reach the greatest need.

The filter and the pair are sized in turn (`make bpf-design`, then `make negres-design`), since the filter's
tank budget takes the pair's added capacitance and the pair's needs take the filter's spiral; two rounds
leave both design files unchanged.

<!-- negres sizing: begin -->
Written by `tatra negres --filter designs/bpf.yaml -o designs/negres.yaml --doc doc/negres.md --force`.

The core is sized at the filter's worst need, -6.014 mS at ss 100 C, raised by the 11.5% margin to -6.705 mS, at 2.175 mA per generator (the filter's 4.5 mA budget less 0.15 mA for the reference) with gm = 0.4 w (C1' + C2') there.

| part | size |
|---|---|
| generators M1A, M1B | W = 820 um (164 x 5 um), L = 130 nm |
| C1, C2 | cap_cmim 47.415 and 48.945 um square (3.380 and 3.601 pF) |
| gate rppd RGA, RGB | w 20 um, l 0.69 um (12.5 ohm) |
| DAC unit | one finger of 2.275 um, L = 1000 nm |
| DAC | base 31 units, 6 bits (codes 0 to 63), switches 1 um per unit at L = 130 nm |
| reference | 4 units, Iref 69.2 uA, rppd w 1 um, l 41.77 um |

The gate rppd is chosen so that |Gneg| at 3.5 GHz is 0.7 of |Gneg| at 1.9 GHz at tt 22 C at the tt trim current.

The DAC covers the 22 C needs, each moved by the margin both ways. The base sets the step: over the codes that the needs span, the largest step between adjacent codes is 2.90% of Gneg (ss MOS, passives bcs, code 0 to 1), for a limit of 3%; over every code at these points it is 3.55% (ss, code 0 to 1). The highest code keeps a = gm/(w (C1' + C2')) at 0.504 or less, and |Gneg| rises with the current at every code.

| point (22 C) | Gloss (mS) | Gneg needed (mS) | current needed (mA), less margin to more | mirror current vs tt | code the trim picks | x there |
|---|---|---|---|---|---|---|
| tt | 4.621 | -4.097 | 0.857 to 1.113 | 1.000 | 23 | 0.893 |
| ss | 5.412 | -4.893 | 0.929 to 1.264 | 0.868 | 38 | 0.910 |
| ff | 3.772 | -3.240 | 0.688 to 0.900 | 1.170 | 8 | 0.879 |
| ss MOS, passives bcs | 3.772 | -3.240 | 0.574 to 0.769 | 1.018 | 5 | 0.862 |
| ff MOS, passives wcs | 5.412 | -4.893 | 1.072 to 1.492 | 0.984 | 40 | 0.910 |

Predicted at the lowest, middle and highest code, with the reference as drawn (no tracking):

| corner | T (C) | I low (mA) | Gneg low (mS) | I middle (mA) | Gneg middle (mS) | a middle | I high (mA) | Gneg high (mS) | a high |
|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 0.562 | -2.880 | 1.142 | -5.047 | 0.314 | 1.704 | -6.321 | 0.408 |
| tt | 22 | 0.564 | -2.535 | 1.146 | -4.665 | 0.294 | 1.709 | -5.962 | 0.387 |
| tt | 100 | 0.566 | -2.049 | 1.150 | -4.004 | 0.260 | 1.716 | -5.266 | 0.347 |
| ss | -30 | 0.486 | -2.814 | 0.987 | -4.992 | 0.273 | 1.473 | -6.381 | 0.356 |
| ss | 22 | 0.489 | -2.461 | 0.994 | -4.586 | 0.254 | 1.484 | -5.990 | 0.337 |
| ss | 100 | 0.494 | -1.982 | 1.004 | -3.916 | 0.223 | 1.499 | -5.262 | 0.301 |
| ff | -30 | 0.659 | -3.125 | 1.340 | -5.282 | 0.381 | 2.000 | -6.538 | 0.504 |
| ff | 22 | 0.659 | -2.766 | 1.340 | -4.908 | 0.357 | 1.999 | -6.188 | 0.479 |
| ff | 100 | 0.659 | -2.243 | 1.339 | -4.241 | 0.316 | 1.998 | -5.524 | 0.431 |
<!-- negres sizing: end -->

## Band limit

The generator's negative conductance does not fall above the passband by itself: without the gate rppd,
|Gneg| at 3.5 GHz is 1.37 times that at 1.9 GHz on the schematic. A lossless reactive load at RF_IN takes
away resonator 1's port damping and can pull its mode up to where the spiral's series loss is smaller
(DR-20). The gate rppd with Cgs and Cgd behind it is a low-pass on the gate's drive. The sizer chooses it
for a roll-off of 0.7 at tt 22 C (12.5 ohm, rppd 20 x 0.69 um), and it costs about 9 % more tail current
at the trim point.

The study (`PYTHONPATH=src .venv/bin/python studies/bandlimit/run_bandlimit.py`, results in
studies/bandlimit/results.md) runs bpf's schematic at tt 22 C with the spiral's pi-model. Each variant is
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
  middle code) reads 0.73 to 0.92 on the schematic over temperature at tt: the middle code carries more
  current than the trim code, and the 1 nH supply lead adds to Gneg (see below). It stays on pending.

A second attempt sized the pair for a roll-off of 0.5 (`--rolloff 0.5`). The filter then re-sized to
1.90 nH with a 1140 um generator and an 11.4 ohm rppd, Gneg at 3.5 GHz turned into a loss, and the
ring with RF_IN open fell to 0.042 per ns, which fails the port-state criterion that the open antenna
port must meet. With 45, 90 and 135 deg still growing, that design was dropped and the 0.7 design kept.
The levers left are the port coupling (a larger Cp pulls resonator 1 less with a reactive load) and a
lower trim target, both sizing choices of `tatra size`.

The supply lead matters to Gneg itself. In the benches the drains see VDD through 1 nH, and that raises
|Gneg| at the trim point by 13 % over an ideal supply (-4.14 against -3.66 mS at code 19, tt 22 C,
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
only the floor plan and the nets of negres. The cell is 236.0 x 140.1 um (negres.area_um2 = 33075).

              C1A (N1 on its top plate)  |VSS|  C1B (N2)
    +-- ptap1 guard ring (VSS) ------------------------------------------+
    | RGA   gate tracks VSS | G1 | VSS | G2 | VSS                     RGB |   XRREF (VDD to NB)
    |       D A|B B|A ... B|A A|B D        generators, in quarters        |
    |       tracks VDD | VSS | T1 (S2) | VSS | T2 (S1)                    |
    |       switches over their current sources, C2A | C2B above them     |
    |       D3  DAC row 1: base and bits split in halves, XM3 centre  D4  |
    |       D3  DAC row 2, mirrored in y                               D4  |
    |       VSS band                                                      |
    +---------------------------------------------------------------------+
    QT0 .. QT5 on Metal2 at the left edge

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

After extraction the cell gives less |Gneg| than its schematic, most at the low codes (tt 22 C, ngspice
on Magic's rc extraction, N1): 32 % less at code 0 (-1.82 against -2.67 mS), 16 % at code 23 (-3.77
against -4.48 mS), 5.5 % at code 63 (-6.42 against -6.79 mS). Setting each net's wiring resistance
near zero in turn at code 23 gives back 0.25 mS on the gate path (part of it Magic's contact
resistance at the rppd's ends, which the kit's rppd model already holds in its end term), 0.08 mS on S,
0.03 to 0.07 mS on each of N, VDD and VSS, and 0.22 mS for the wiring capacitance. The trim takes the
loss back with a higher code, but the step at the lowest codes grows past the 4 % row (see below).

## Over corners and temperature, after extraction

The table takes the trim as it would run at test: at 22 C, the lowest code whose simulated |Gneg| at N1
reaches the need of that corner (from the spiral model and the -1 dB trim target), and that code kept at
-30 and 100 C. x = |Gneg| / Gloss. The last two columns are the generator drawn and netlisted at twice its
width at the same tail (DR-6; `make nr2x`, then `-D build=build/nr2x`). Table written by `make
negres-study` (tatra.negres.study).

<!-- negres table: begin -->
Runs: signoff sim signoff/bpf.toml rneg --corner tt,ss,ff --at temp=-30,22,100 --samples 0 -j 3 (extracted negres), then the same with -D build=build/nr2x, on 2026-12-23. Gloss and the need from the spiral model of designs/bpf.yaml.

| corner | T (C) | Gneg N1 at 0 / 32 / 63 (mS) | Idd at 0 / 32 / 63 (mA) | Cadd N1 at 32 (pF) | Gloss (mS) | need (mS) | code (22 C trim) | Gneg N1 there (mS) | x | code, 2 x W | x, 2 x W |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | -2.237 / -4.950 / -6.907 | 1.208 / 2.301 / 3.359 | 2.721 | 3.996 | -3.472 | 28 | -4.655 | 1.165 | none | - |
| tt | 22 | -1.819 / -4.443 / -6.417 | 1.212 / 2.314 / 3.381 | 2.721 | 4.621 | -4.097 | 28 | -4.150 | 0.898 | none | - |
| tt | 100 | -1.236 / -3.573 / -5.440 | 1.212 / 2.321 / 3.394 | 2.724 | 5.530 | -5.005 | 28 | -3.304 | 0.598 | none | - |
| ss | -30 | -2.005 / -4.610 / -6.544 | 1.028 / 1.955 / 2.852 | 2.907 | 4.643 | -4.125 | 44 | -5.414 | 1.166 | none | - |
| ss | 22 | -1.586 / -4.093 / -6.030 | 1.036 / 1.975 / 2.884 | 2.903 | 5.412 | -4.893 | 44 | -4.893 | 0.904 | none | - |
| ss | 100 | -1.024 / -3.242 / -5.054 | 1.044 / 1.995 / 2.916 | 2.901 | 6.533 | -6.014 | 44 | -3.981 | 0.609 | none | - |
| ff | -30 | -2.734 / -5.604 / -7.567 | 1.420 / 2.714 / 3.965 | 2.521 | 3.297 | -2.766 | 10 | -3.751 | 1.138 | 60 | 1.376 |
| ff | 22 | -2.278 / -5.077 / -7.066 | 1.418 / 2.715 / 3.970 | 2.526 | 3.772 | -3.240 | 10 | -3.249 | 0.861 | 60 | 0.870 |
| ff | 100 | -1.624 / -4.148 / -6.066 | 1.407 / 2.702 / 3.955 | 2.537 | 4.458 | -3.927 | 10 | -2.477 | 0.556 | 60 | 0.290 |
<!-- negres table: end -->

What the table says:
- The trim lands at codes 28 (tt), 44 (ss) and 10 (ff) after extraction, against 23, 38 and 8 predicted
  by the sizer: the extracted cell gives less |Gneg| per code, and the DAC's range takes it with room at
  both ends. x at 22 C is then 0.86 to 0.90, just above each need.
- At a fixed code the rppd-referenced mirror holds the current flat over temperature (Idd within 1.5 %),
  and |Gneg| falls about 30 % from -30 to 100 C at tt while the spiral's loss rises 1.38 times. x runs
  from 1.14 to 1.17 at -30 C, where the filter would ring or oscillate, to 0.56 to 0.61 at 100 C, where
  its loss is far over 3 dB. The tracking bias is the next part of the design (`brief:design:bias`).
- Supply of the pair at the trim codes at 22 C: 2.18 mA at tt, 2.33 mA at ss, 1.82 mA at ff (1.03 to
  3.97 mA over every code and corner). The solver's worst point, 3.72 mA at ss 100 C, assumes the
  tracking.
- The generator at twice its width gives less |Gneg| than the drawn one, not more: the wide core already
  runs in moderate to weak inversion, where more width adds little gm but adds Cgs and Cgd and, after
  extraction, wiring. At tt and ss no code reaches the need; at ff the trim takes code 60. A doubled
  device therefore shows as too little compensation (insertion loss), not as an oscillation, and the
  faults nr_width_doubled and nr_width_doubled_mc, which are to fail the stability rows, will need
  that analysis when bench kick exists.
- The added capacitance is 2.52 to 2.91 pF per node after extraction, about 0.45 pF above the
  schematic's (2.27 pF at tt 22 C): the tank budget of bpf's layout must carry it.

## Sign-off of the cell

`signoff run signoff/bpf.toml -j 4`, 2026-12-23, on this layout: drc, lvs and pex of negres pass
(Magic's extraction with parasitics "rc", 65 s; the kit's full KLayout deck; density and antenna rules
are not run), and fault guard_ring_gap is caught. Bench rneg runs on the extracted cell: every code at
the three corners and temperatures, and the 13 codes at the binary carries in 30 mismatch samples at tt.

| row | limit | worst | where |
|---|---|---|---|
| negres_gneg_n1 | -5.365 to -3.965 mS (15 % about the sizer's -4.665 mS, middle code) | -4.443 mS | tt 22 C |
| negres_gneg_n2 | the same | -4.373 mS | tt 22 C |
| negres_match | at most 5 % | 2.23 % | ss 100 C |
| negres_match_mc | at most 5 % | 4.16 % | tt 22 C, sample 28 of 30 |
| negres_rising | least step at least 0 | 0.725 % | ff -30 C |
| negres_rising_mc | least carry step at least 0 | 0.868 % | tt 22 C, sample 6 |
| negres_step | at most 4 % | 7.89 %, missed | ss 100 C, code 0 to 1 |
| negres_rolloff | at most 0.8 | 0 (Gneg is a loss at 3.5 GHz) | all nine points |

negres_step stands on signoff/pending with its figure. On the schematic the same rows give a greatest
step of 3.57 % (tt 100 C) and a roll-off of 0.73 to 0.92 over temperature at tt; after extraction the
wiring's loss takes the negative conductance at 3.5 GHz away and enlarges the step at the lowest codes.

The rneg deck sets the code pins with `alter` in one ngspice session with KLU: with alterparam and a reset
for every code one run took 1204 s on the extracted cell, against about 116 s now. That is why the
mismatch rows sweep only the carry codes, where a step can fall because units are swapped.
