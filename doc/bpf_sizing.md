# bpf sizing report

Written by `tatra size --f0 1.9e9 --bw 200e6 --order 2 --topology top-c --z0 50 -o designs/bpf.yaml --report doc/bpf_sizing.md --force --keep-best` (tatra.synth.size); generated, do not edit. The blocks of the schematic's runs at the end are written by `make bpf-trim-study` and `make bpf-study`.

## Budgets missed

This design misses a budget of the plan, so `tatra size` refuses it unless --keep-best is given. It is kept as the nearest candidate, and each miss stands on signoff/pending:

- supply current: 4.59 mA at ss 100 C at its trim code 106 on the schematic's network is above the budget of 4.50 mA

## The design

| part | value |
|---|---|
| L1, L2 | inductor2, w 25 um, s 2.1 um, d 221.26 um, 2 turns, outer 325.5 um |
| L and Qu at f0 with the decap | 1.683 nH, 10.52 (tt, 22 C) |
| Ce1, Ce2 (node to port) | 1.761 pF (34.215 um square) |
| Cp1, Cp2 (port to VSS) | 1.675 pF (33.365 um square), Qp = 1 |
| C12 (top-C coupling) | 0.356 pF (15.345 um square) |
| Ct1, Ct2 (tank) | 0.588 pF (19.75 um square) |
| decaps at each spiral's return | 4 cap_cmim of 75 um square, 33.8 pF |
| feeds of the returns | rppd w 1 um, l 3.6 um (about 1000 ohm) |
| generators | 1 copies of negres (designs/negres.yaml) |

## Synthesis

We start from the second-order Butterworth prototype (g1 = g2 = 1.4142) at FBW = 0.1053. That gives an external Q of Qe = g0 g1 / FBW = 13.44 and a coupling of k12 = FBW / sqrt(g1 g2) = 0.0744. The loaded Q of the whole filter is QL = f0 / BW = 9.50 (the dissertation's equation 2.4).

Each resonator is the spiral (L = 1.683 nH at f0 with its decap) and a node capacitance Cr = 1/(w0^2 L) = 4.169 pF. Its unloaded Q is Qu = Rp/(w0 L) = 10.52 (equation 2.1), and its port sets Qext = Rp,ext/(w0 L) = Qe (equation 2.3). One port-loaded resonator without compensation would have 1/Q = 1/Qu + 1/Qext, so Q = 5.90 (equation 2.2).

Cohn's estimate IL = 4.343 (g1 + g2) / (FBW Qu,eff) asks for Qu,eff of at least 38.9 to keep the loss within 3 dB, where Qu,eff = Qu/(1 - x) and x = |Gneg|/Gloss. The generators trim the filter to peak S21 = -0.75 dB (see the trim target below), which on the schematic's network asks x = 0.913 at tt 22 C, Qu,eff = 121.0; the cap corners move the filter off f0 and ask x = 0.998 at wcs and 0.832 at bcs, x at 1.9 GHz.

The resonator that the schematic holds is not an ideal L and C. The spiral sits in series with its return decaps, whose reactance subtracts from the spiral's while their slope adds to it, and the generator adds its own capacitance. So the external Q and the coupling are set against the resonator's susceptance slope parameter b = (w0/2) dB/dw, taken on the network of the schematic's elements at tt 22 C at the trim current: b = 57.86 mS, +16.3 % against w0 Cr of the spiral's L at f0. Each port's tap gives the node Rp = Qe / b, and C12 = k12 b / w0.

On that network, trimmed at tt 22 C, the request's bandwidth needs Qe and k12 for 197.2 MHz (Qe = 13.629, k12 = 0.0734). The solver moves Ct so that the trimmed peak at tt 22 C, with 0.1 pF of wiring allowed at each node, lies on f0, which puts the schematic's own peak a little higher.

## Spiral

The spiral's values come from the project's own stated lumped pi-model (models/inductor.spice, with the same equations in tatra.passives.spiral): modified Wheeler inductance, Yue-Wong strip resistance with skin depth at 1.9 GHz and TopMetal2's temperature coefficient, the underpass overlap, the oxide and a 50 ohm cm substrate. No field solver was run, so L and Q carry that model's error.

The geometry search takes the best Q at the target L within an outer diameter of 325.7 um, the most that two spirals one diameter apart leave in 0.4 mm2. The plan aims for Qu of at least 12 at tt 22 C; this spiral reaches 11.59 alone and 10.52 with its decap.

| corner | T (C) | L (nH) | Q | L with decap (nH) | Q with decap |
|---|---|---|---|---|---|
| tt | -30 | 1.900 | 13.35 | 1.684 | 12.17 |
| tt | 22 | 1.900 | 11.59 | 1.683 | 10.52 |
| tt | 100 | 1.899 | 9.72 | 1.683 | 8.80 |
| ss | -30 | 1.900 | 11.31 | 1.703 | 10.37 |
| ss | 22 | 1.899 | 9.74 | 1.702 | 8.90 |
| ss | 100 | 1.898 | 8.09 | 1.701 | 7.38 |
| ff | -30 | 1.901 | 16.47 | 1.660 | 14.92 |
| ff | 22 | 1.901 | 14.45 | 1.660 | 13.04 |
| ff | 100 | 1.900 | 12.28 | 1.660 | 11.04 |

## Trim target and port coupling

The trim sets x at 22 C, and the tracking bias carries it to the other temperatures within its band of 0.87 to 1.13. So each corner's window is taken where it hurts, on the hand model of the chosen spiral: the insertion-loss floor at 100 C, where the spiral's Q is lowest, and the decay ceiling at -30 C, where it is highest. The ceiling is the least over the port states: the kick row's rate (1 % in 19.5 ns, 0.236 per ns) with both ports in 50 ohm, and 0.05 per ns with a port open or shorted. Divided by the band and by the DAC's step there, the edges are x at 22 C, and the drawn filter on the schematic's network at that corner turns them into peak S21 (x taken at the filter's own peak, which a cap corner moves off f0). The trim target, -0.75 dB, is the middle of what every corner leaves.

| corner | IL floor, 100 C | ceiling, -30 C | limiting state | x at 22 C | peak S21 at 22 C (dB) |
|---|---|---|---|---|---|
| tt | 0.749 | 1.160 | RF_IN open | 0.860 to 1.012 | -1.45 to -0.11 |
| ss | 0.783 | 1.122 | RF_IN open | 0.900 to 0.986 | -1.22 to -0.24 |
| ff | 0.693 | 1.182 | RF_IN shorted | 0.797 to 1.014 | -1.64 to -0.13 |

Qp is chosen on the same windows: each coupling of the port-state study is sized by the scan, and the one whose windows leave the widest span of peak S21 is kept.

| Qp | span of peak S21 at 22 C |
|---|---|
| 0.5 | shut |
| 1 | 0.87 dB |
| 2 | tank capacitance: Ct = -3.812 pF at ff -30 C is below 0.30 pF (nearest candidate: L 3.30 nH with 2 generator pairs) |

Each port reaches its node through Ce, with Cp from the port to VSS. The port-state study on the hand model (tatra.synth.ports) finds the ceiling on x, where the ring's decay rate between 5 and 30 ns falls to 0.05 per ns, with each port open and shorted, and the IL floor where peak S21 reaches -3 dB, over Qu and both loss models. It ran at L = 1.683 nH; its own rule would pick Qp = 0.5.

| coupling | Cpar/Cr | loss | row | Qu 6 | Qu 8 | Qu 10 | Qu 12 | Qu 14 |
|---|---|---|---|---|---|---|---|---|
| plain Ce | 0.156 | series | ceiling, both 50 ohm | 1.346 | 1.492 | 1.637 | 1.782 | 1.926 |
| plain Ce | 0.156 | series | ceiling, RF_IN open | 0.844 | 0.854 | 0.864 | 0.874 | 0.884 |
| plain Ce | 0.156 | series | ceiling, RF_IN shorted | 1.188 | 1.223 | 1.258 | 1.293 | 1.328 |
| plain Ce | 0.156 | series | ceiling, RF_OUT open | 0.844 | 0.854 | 0.864 | 0.874 | 0.884 |
| plain Ce | 0.156 | series | ceiling, RF_OUT shorted | 1.188 | 1.223 | 1.258 | 1.293 | 1.328 |
| plain Ce | 0.156 | series | IL floor (both 50 ohm) | 0.816 | 0.768 | 0.719 | 0.669 | 0.618 |
| plain Ce | 0.156 | series | window | 0.028 | 0.086 | 0.145 | 0.205 | 0.266 |
| plain Ce | 0.156 | parallel | ceiling, both 50 ohm | 1.367 | 1.490 | 1.612 | 1.735 | 1.857 |
| plain Ce | 0.156 | parallel | ceiling, RF_IN open | 1.029 | 1.039 | 1.048 | 1.058 | 1.068 |
| plain Ce | 0.156 | parallel | ceiling, RF_IN shorted | 1.104 | 1.138 | 1.173 | 1.207 | 1.242 |
| plain Ce | 0.156 | parallel | ceiling, RF_OUT open | 1.029 | 1.039 | 1.048 | 1.058 | 1.068 |
| plain Ce | 0.156 | parallel | ceiling, RF_OUT shorted | 1.104 | 1.138 | 1.173 | 1.207 | 1.242 |
| plain Ce | 0.156 | parallel | IL floor (both 50 ohm) | 0.843 | 0.791 | 0.738 | 0.686 | 0.634 |
| plain Ce | 0.156 | parallel | window | 0.186 | 0.248 | 0.310 | 0.372 | 0.434 |
| tap Qp = 0.5 | 0.178 | series | ceiling, both 50 ohm | 1.336 | 1.476 | 1.616 | 1.755 | 1.895 |
| tap Qp = 0.5 | 0.178 | series | ceiling, RF_IN open | 0.984 | 1.016 | 1.047 | 1.078 | 1.110 |
| tap Qp = 0.5 | 0.178 | series | ceiling, RF_IN shorted | 1.169 | 1.185 | 1.200 | 1.215 | 1.230 |
| tap Qp = 0.5 | 0.178 | series | ceiling, RF_OUT open | 0.984 | 1.016 | 1.047 | 1.078 | 1.110 |
| tap Qp = 0.5 | 0.178 | series | ceiling, RF_OUT shorted | 1.169 | 1.185 | 1.200 | 1.215 | 1.230 |
| tap Qp = 0.5 | 0.178 | series | IL floor (both 50 ohm) | 0.816 | 0.768 | 0.719 | 0.669 | 0.618 |
| tap Qp = 0.5 | 0.178 | series | window | 0.168 | 0.248 | 0.328 | 0.410 | 0.492 |
| tap Qp = 0.5 | 0.178 | parallel | ceiling, both 50 ohm | 1.380 | 1.507 | 1.633 | 1.760 | 1.887 |
| tap Qp = 0.5 | 0.178 | parallel | ceiling, RF_IN open | 1.093 | 1.124 | 1.155 | 1.186 | 1.217 |
| tap Qp = 0.5 | 0.178 | parallel | ceiling, RF_IN shorted | 1.046 | 1.061 | 1.076 | 1.091 | 1.106 |
| tap Qp = 0.5 | 0.178 | parallel | ceiling, RF_OUT open | 1.093 | 1.124 | 1.155 | 1.186 | 1.217 |
| tap Qp = 0.5 | 0.178 | parallel | ceiling, RF_OUT shorted | 1.046 | 1.061 | 1.076 | 1.091 | 1.106 |
| tap Qp = 0.5 | 0.178 | parallel | IL floor (both 50 ohm) | 0.843 | 0.791 | 0.738 | 0.686 | 0.634 |
| tap Qp = 0.5 | 0.178 | parallel | window | 0.203 | 0.270 | 0.338 | 0.405 | 0.472 |
| tap Qp = 1 | 0.233 | series | ceiling, both 50 ohm | 1.331 | 1.467 | 1.604 | 1.740 | 1.877 |
| tap Qp = 1 | 0.233 | series | ceiling, RF_IN open | 1.033 | 1.074 | 1.115 | 1.156 | 1.198 |
| tap Qp = 1 | 0.233 | series | ceiling, RF_IN shorted | 1.177 | 1.178 | 1.179 | 1.181 | 1.182 |
| tap Qp = 1 | 0.233 | series | ceiling, RF_OUT open | 1.033 | 1.074 | 1.115 | 1.156 | 1.198 |
| tap Qp = 1 | 0.233 | series | ceiling, RF_OUT shorted | 1.177 | 1.178 | 1.179 | 1.181 | 1.182 |
| tap Qp = 1 | 0.233 | series | IL floor (both 50 ohm) | 0.816 | 0.768 | 0.719 | 0.669 | 0.618 |
| tap Qp = 1 | 0.233 | series | window | 0.217 | 0.306 | 0.396 | 0.488 | 0.564 |
| tap Qp = 1 | 0.233 | parallel | ceiling, both 50 ohm | 1.387 | 1.516 | 1.645 | 1.774 | 1.903 |
| tap Qp = 1 | 0.233 | parallel | ceiling, RF_IN open | 1.123 | 1.164 | 1.205 | 1.246 | 1.287 |
| tap Qp = 1 | 0.233 | parallel | ceiling, RF_IN shorted | 1.004 | 1.005 | 1.006 | 1.008 | 1.009 |
| tap Qp = 1 | 0.233 | parallel | ceiling, RF_OUT open | 1.123 | 1.164 | 1.205 | 1.246 | 1.287 |
| tap Qp = 1 | 0.233 | parallel | ceiling, RF_OUT shorted | 1.004 | 1.005 | 1.006 | 1.008 | 1.009 |
| tap Qp = 1 | 0.233 | parallel | IL floor (both 50 ohm) | 0.843 | 0.791 | 0.739 | 0.686 | 0.634 |
| tap Qp = 1 | 0.233 | parallel | window | 0.161 | 0.214 | 0.268 | 0.321 | 0.375 |
| tap Qp = 2 | 0.380 | series | ceiling, both 50 ohm | 1.327 | 1.462 | 1.596 | 1.731 | 1.865 |
| tap Qp = 2 | 0.380 | series | ceiling, RF_IN open | 1.069 | 1.118 | 1.166 | 1.215 | 1.264 |
| tap Qp = 2 | 0.380 | series | ceiling, RF_IN shorted | 1.249 | 1.237 | 1.224 | 1.211 | 1.199 |
| tap Qp = 2 | 0.380 | series | ceiling, RF_OUT open | 1.069 | 1.118 | 1.166 | 1.215 | 1.264 |
| tap Qp = 2 | 0.380 | series | ceiling, RF_OUT shorted | 1.249 | 1.237 | 1.224 | 1.211 | 1.199 |
| tap Qp = 2 | 0.380 | series | IL floor (both 50 ohm) | 0.816 | 0.768 | 0.719 | 0.669 | 0.619 |
| tap Qp = 2 | 0.380 | series | window | 0.253 | 0.349 | 0.447 | 0.542 | 0.580 |
| tap Qp = 2 | 0.380 | parallel | ceiling, both 50 ohm | 1.391 | 1.522 | 1.652 | 1.782 | 1.913 |
| tap Qp = 2 | 0.380 | parallel | ceiling, RF_IN open | 1.146 | 1.195 | 1.244 | 1.293 | 1.342 |
| tap Qp = 2 | 0.380 | parallel | ceiling, RF_IN shorted | 0.962 | 0.949 | 0.937 | 0.924 | 0.911 |
| tap Qp = 2 | 0.380 | parallel | ceiling, RF_OUT open | 1.146 | 1.195 | 1.244 | 1.293 | 1.342 |
| tap Qp = 2 | 0.380 | parallel | ceiling, RF_OUT shorted | 0.962 | 0.949 | 0.937 | 0.924 | 0.911 |
| tap Qp = 2 | 0.380 | parallel | IL floor (both 50 ohm) | 0.843 | 0.791 | 0.739 | 0.686 | 0.634 |
| tap Qp = 2 | 0.380 | parallel | window | 0.119 | 0.159 | 0.198 | 0.238 | 0.277 |

## The schematic's network

The drawn filter on the schematic's network (tatra.synth.network): every element of bpf's netlist, each generator as its small-signal model from the sg13_lv_nmos table at the DAC's current, negres's own supply node and the bench's 1 nH bond wire. Each corner is trimmed at 22 C (the lowest code whose peak S21 reaches the target) and holds that code at every temperature, where the tracking reference moves the current. No wiring is added here; x is the generator's Gneg over the spiral's loss.

| corner | T (C) | code | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | x | supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | -30 | 36 | 1.9165 | 199.7 | -0.60 | 0.926 | 1.77 |
| tt | 22 | 36 | 1.9232 | 199.8 | -0.67 | 0.921 | 2.40 |
| tt | 100 | 36 | 1.9253 | 202.5 | -1.62 | 0.841 | 3.28 |
| ss | -30 | 106 | 1.8415 | 195.1 | -1.63 | 0.904 | 1.83 |
| ss | 22 | 106 | 1.8580 | 192.2 | -0.70 | 1.002 | 2.93 |
| ss | 100 | 106 | 1.8672 | 193.2 | -1.19 | 0.964 | 4.59 |
| ff | -30 | 4 | 1.9942 | 205.7 | -0.15 | 0.909 | 1.49 |
| ff | 22 | 4 | 1.9957 | 206.8 | -0.60 | 0.849 | 1.83 |
| ff | 100 | 4 | 1.9952 | 210.2 | -1.76 | 0.733 | 2.31 |

At tt 22 C code 0 gives 221.3 MHz at -5.35 dB. The codes whose current lies within 0.87 to 1.13 of the trimmed one, 28 to 44, keep 197.8 to 202.2 MHz and peak S21 of -1.60 to 0.25 dB. With the bond wire at 1 pH in place of 1 nH the trimmed filter gives 196.9 MHz at -0.62 dB, against 199.8 MHz at -0.67 dB.

## Budgets that bind together

The chosen candidate is L 1.90 nH with 1 generator pair. At each corner and temperature the generators must give the Gneg that brings the filter to the trim target there (x = 1 - Qu/Qu,eff), which sets their current, their margin a = gm/(w (C1' + C2')) and the capacitance they add. Where the current falls below the least density of the sg13_lv_nmos table it is given as a bound, with a and Cadd at that bound. Ct's room is the capacitance that tunes the schematic's resonator (the spiral with its decaps and the generator at that current) to f0 there, less C12, the tap and the wiring allowance, with cmim at typical.

| corner | T (C) | Qu | Gloss (mS) | x | Gneg per node (mS) | I per generator (mA) | a | supply (mA) | Cadd per node (pF) | Ct room (pF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 12.17 | 4.089 | 0.913 | -3.733 | 0.844 | 0.230 | 1.76 | 2.249 | 0.403 |
| tt | 22 | 10.52 | 4.729 | 0.913 | -4.318 | 1.150 | 0.269 | 2.37 | 2.224 | 0.419 |
| tt | 100 | 8.80 | 5.659 | 0.913 | -5.167 | 1.802 | 0.336 | 3.68 | 2.179 | 0.450 |
| ss | -30 | 10.37 | 4.743 | 0.998 | -4.733 | 1.035 | 0.259 | 2.14 | 2.413 | 0.418 |
| ss | 22 | 8.90 | 5.528 | 0.998 | -5.516 | 1.435 | 0.306 | 2.94 | 2.377 | 0.444 |
| ss | 100 | 7.38 | 6.672 | 0.998 | -6.658 | 2.398 | 0.391 | 4.87 | 2.310 | 0.495 |
| ff | -30 | 14.92 | 3.382 | 0.832 | -2.815 | 0.635 | 0.199 | 1.34 | 2.087 | 0.388 |
| ff | 22 | 13.04 | 3.869 | 0.832 | -3.220 | 0.840 | 0.228 | 1.75 | 2.070 | 0.398 |
| ff | 100 | 11.04 | 4.574 | 0.832 | -3.807 | 1.262 | 0.278 | 2.60 | 2.042 | 0.415 |

| budget | limit | figure | verdict |
|---|---|---|---|
| supply current at the worst point, schematic's network at the trim codes | 4.5 mA | 4.59 mA | missed |
| Ct at every corner and temperature, peak centred | 0.3 pF or more | 0.388 pF | met |
| rising branch, a at every point | 0.5 or less | 0.391 | met |

The same spiral and pairs with one input changed, before the peak is centred:

| change | worst supply (mA) | Ct room (pF) | verdict |
|---|---|---|---|
| as sized | 4.87 | 0.388 | meets every budget |
| 6 decaps per spiral | 4.33 | 0.270 | tank capacitance: Ct = 0.270 pF at ff -30 C is below 0.30 pF |
| 8 decaps per spiral | 4.10 | 0.220 | tank capacitance: Ct = 0.220 pF at ff -30 C is below 0.30 pF |

Every candidate of the scan:

| L (nH) | pairs | spiral | Qu | worst supply (mA) | Ct room (pF) | verdict |
|---|---|---|---|---|---|---|
| 1.5 | 1 |  |  |  |  | rising branch: Gneg -8.764 mS is needed at tt 100 C, and the most with a <= 0.5 is -7.009 mS at 3.13 mA per generator |
| 1.6 | 1 |  |  |  |  | rising branch: Gneg -7.517 mS is needed at tt 100 C, and the most with a <= 0.5 is -7.009 mS at 3.13 mA per generator |
| 1.7 | 1 | 2 x 23 um, outer 296 um | 9.70 | 6.64 | 0.826 | supply current: 6.64 mA at ss 100 C is above the budget of 4.50 mA |
| 1.8 | 1 | 2 x 24 um, outer 311 um | 10.15 | 5.30 | 0.588 | supply current: 5.30 mA at ss 100 C is above the budget of 4.50 mA |
| 1.9 | 1 | 2 x 25 um, outer 325 um | 10.52 | 4.44 | 0.379 | meets every budget |
| 2.0 | 1 | 2 x 23 um, outer 326 um | 10.17 | 4.31 | 0.197 | tank capacitance: Ct = 0.197 pF at ff -30 C is below 0.30 pF |
| 2.1 | 1 | 2 x 21 um, outer 325 um | 9.74 | 4.25 | 0.034 | tank capacitance: Ct = 0.034 pF at ff -30 C is below 0.30 pF |
| 2.2 | 1 | 2 x 19 um, outer 324 um | 9.25 | 4.29 | -0.111 | tank capacitance: Ct = -0.111 pF at ff -30 C is below 0.30 pF |
| 2.3 | 1 | 2 x 17.5 um, outer 326 um | 8.84 | 4.28 | -0.243 | tank capacitance: Ct = -0.243 pF at ff -30 C is below 0.30 pF |
| 2.4 | 1 | 2 x 15.5 um, outer 324 um | 8.21 | 4.52 | -0.361 | supply current: 4.52 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.361 pF at ff -30 C is below 0.30 pF |
| 2.5 | 1 | 2 x 14 um, outer 324 um | 7.75 | 4.67 | -0.469 | supply current: 4.67 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.469 pF at ff -30 C is below 0.30 pF |
| 2.6 | 1 | 2 x 12.5 um, outer 324 um | 7.16 | 4.99 | -0.567 | supply current: 4.99 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.567 pF at ff -30 C is below 0.30 pF |
| 2.7 | 1 | 2 x 11 um, outer 324 um | 6.51 | 5.55 | -0.658 | supply current: 5.55 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.658 pF at ff -30 C is below 0.30 pF |
| 2.8 | 1 | 3 x 9.5 um, outer 211 um | 6.22 | 5.48 | -0.739 | supply current: 5.48 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.739 pF at ff -30 C is below 0.30 pF |
| 2.9 | 1 | 3 x 10 um, outer 219 um | 6.71 | 4.54 | -0.817 | supply current: 4.54 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.817 pF at ff -30 C is below 0.30 pF |
| 3.0 | 1 | 3 x 10 um, outer 224 um | 6.78 | 4.20 | -0.888 | tank capacitance: Ct = -0.888 pF at ff -30 C is below 0.30 pF |
| 3.1 | 1 | 3 x 10.5 um, outer 232 um | 7.06 | 3.72 | -0.955 | tank capacitance: Ct = -0.955 pF at ff -30 C is below 0.30 pF |
| 3.2 | 1 | 3 x 11 um, outer 240 um | 7.32 | 3.33 | -1.016 | tank capacitance: Ct = -1.016 pF at ff -30 C is below 0.30 pF |
| 3.3 | 1 | 3 x 11.5 um, outer 248 um | 7.57 | 3.01 | -1.074 | tank capacitance: Ct = -1.074 pF at ff -30 C is below 0.30 pF |
| 1.5 | 2 | 2 x 20 um, outer 262 um | 8.47 | 6.56 | -0.889 | supply current: 6.56 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.889 pF at ff -30 C is below 0.30 pF |
| 1.6 | 2 | 2 x 21.5 um, outer 279 um | 9.13 | 5.39 | -1.200 | supply current: 5.39 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -1.200 pF at ff -30 C is below 0.30 pF |
| 1.7 | 2 | 2 x 23 um, outer 296 um | 9.70 | 4.61 | -1.467 | supply current: 4.61 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -1.467 pF at ff -30 C is below 0.30 pF |
| 1.8 | 2 | 2 x 24 um, outer 311 um | 10.15 | 4.06 | -1.700 | tank capacitance: Ct = -1.700 pF at ff -30 C is below 0.30 pF |
| 1.9 | 2 | 2 x 25 um, outer 325 um | 10.52 | 3.64 | -1.905 | tank capacitance: Ct = -1.905 pF at ff -30 C is below 0.30 pF |
| 2.0 | 2 | 2 x 23 um, outer 326 um | 10.17 | 3.57 | -2.086 | tank capacitance: Ct = -2.086 pF at ff -30 C is below 0.30 pF |
| 2.1 | 2 | 2 x 21 um, outer 325 um | 9.74 | 3.54 | -2.249 | tank capacitance: Ct = -2.249 pF at ff -30 C is below 0.30 pF |
| 2.2 | 2 | 2 x 19 um, outer 324 um | 9.25 | 3.56 | -2.394 | tank capacitance: Ct = -2.394 pF at ff -30 C is below 0.30 pF |
| 2.3 | 2 | 2 x 17.5 um, outer 326 um | 8.84 | 3.55 | -2.525 | tank capacitance: Ct = -2.525 pF at ff -30 C is below 0.30 pF |
| 2.4 | 2 | 2 x 15.5 um, outer 324 um | 8.21 | 3.68 | -2.644 | tank capacitance: Ct = -2.644 pF at ff -30 C is below 0.30 pF |
| 2.5 | 2 | 2 x 14 um, outer 324 um | 7.75 | 3.76 | -2.752 | tank capacitance: Ct = -2.752 pF at ff -30 C is below 0.30 pF |
| 2.6 | 2 | 2 x 12.5 um, outer 324 um | 7.16 | 3.92 | -2.852 | tank capacitance: Ct = -2.852 pF at ff -30 C is below 0.30 pF |
| 2.7 | 2 | 2 x 11 um, outer 324 um | 6.51 | 4.18 | -2.944 | tank capacitance: Ct = -2.944 pF at ff -30 C is below 0.30 pF |
| 2.8 | 2 | 3 x 9.5 um, outer 211 um | 6.22 | 4.15 | -3.029 | tank capacitance: Ct = -3.029 pF at ss 100 C is below 0.30 pF |
| 2.9 | 2 | 3 x 10 um, outer 219 um | 6.71 | 3.69 | -3.100 | tank capacitance: Ct = -3.100 pF at ss 100 C is below 0.30 pF |
| 3.0 | 2 | 3 x 10 um, outer 224 um | 6.78 | 3.51 | -3.170 | tank capacitance: Ct = -3.170 pF at ss 100 C is below 0.30 pF |
| 3.1 | 2 | 3 x 10.5 um, outer 232 um | 7.06 | 3.23 | -3.234 | tank capacitance: Ct = -3.234 pF at ff -30 C is below 0.30 pF |
| 3.2 | 2 | 3 x 11 um, outer 240 um | 7.32 | 3.01 | -3.294 | tank capacitance: Ct = -3.294 pF at ff -30 C is below 0.30 pF |
| 3.3 | 2 | 3 x 11.5 um, outer 248 um | 7.57 | 2.83 | -3.350 | tank capacitance: Ct = -3.350 pF at ff -30 C is below 0.30 pF |
| 1.5 | 3 | 2 x 20 um, outer 262 um | 8.47 | 6.04 | -3.171 | supply current: 6.04 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -3.171 pF at ff -30 C is below 0.30 pF |
| 1.6 | 3 | 2 x 21.5 um, outer 279 um | 9.13 | 5.14 | -3.479 | supply current: 5.14 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -3.479 pF at ff -30 C is below 0.30 pF |
| 1.7 | 3 | 2 x 23 um, outer 296 um | 9.70 | 4.49 | -3.744 | tank capacitance: Ct = -3.744 pF at ff -30 C is below 0.30 pF |
| 1.8 | 3 | 2 x 24 um, outer 311 um | 10.15 | 4.06 | -3.975 | tank capacitance: Ct = -3.975 pF at ff -30 C is below 0.30 pF |
| 1.9 | 3 | 2 x 25 um, outer 325 um | 10.52 | 3.72 | -4.179 | tank capacitance: Ct = -4.179 pF at ff -30 C is below 0.30 pF |
| 2.0 | 3 | 2 x 23 um, outer 326 um | 10.17 | 3.66 | -4.360 | tank capacitance: Ct = -4.360 pF at ff -30 C is below 0.30 pF |
| 2.1 | 3 | 2 x 21 um, outer 325 um | 9.74 | 3.63 | -4.522 | tank capacitance: Ct = -4.522 pF at ff -30 C is below 0.30 pF |
| 2.2 | 3 | 2 x 19 um, outer 324 um | 9.25 | 3.65 | -4.668 | tank capacitance: Ct = -4.668 pF at ff -30 C is below 0.30 pF |
| 2.3 | 3 | 2 x 17.5 um, outer 326 um | 8.84 | 3.65 | -4.799 | tank capacitance: Ct = -4.799 pF at ff -30 C is below 0.30 pF |
| 2.4 | 3 | 2 x 15.5 um, outer 324 um | 8.21 | 3.75 | -4.918 | tank capacitance: Ct = -4.918 pF at ff -30 C is below 0.30 pF |
| 2.5 | 3 | 2 x 14 um, outer 324 um | 7.75 | 3.81 | -5.026 | tank capacitance: Ct = -5.026 pF at ff -30 C is below 0.30 pF |
| 2.6 | 3 | 2 x 12.5 um, outer 324 um | 7.16 | 3.95 | -5.126 | tank capacitance: Ct = -5.126 pF at ff -30 C is below 0.30 pF |
| 2.7 | 3 | 2 x 11 um, outer 324 um | 6.51 | 4.15 | -5.223 | tank capacitance: Ct = -5.223 pF at ss 100 C is below 0.30 pF |
| 2.8 | 3 | 3 x 9.5 um, outer 211 um | 6.22 | 4.13 | -5.308 | tank capacitance: Ct = -5.308 pF at ss 100 C is below 0.30 pF |
| 2.9 | 3 | 3 x 10 um, outer 219 um | 6.71 | 3.76 | -5.373 | tank capacitance: Ct = -5.373 pF at ff -30 C is below 0.30 pF |
| 3.0 | 3 | 3 x 10 um, outer 224 um | 6.78 | 3.61 | -5.443 | tank capacitance: Ct = -5.443 pF at ff -30 C is below 0.30 pF |
| 3.1 | 3 | 3 x 10.5 um, outer 232 um | 7.06 | 3.38 | -5.506 | tank capacitance: Ct = -5.506 pF at ff -30 C is below 0.30 pF |
| 3.2 | 3 | 3 x 11 um, outer 240 um | 7.32 | 3.18 | -5.566 | tank capacitance: Ct = -5.566 pF at ff -30 C is below 0.30 pF |
| 3.3 | 3 | 3 x 11.5 um, outer 248 um | 7.57 | 3.01 | -5.621 | tank capacitance: Ct = -5.621 pF at ff -30 C is below 0.30 pF |

## f_peak budget

The row holds f_peak within 1.75 to 2.05 GHz. The budget is the cap corners (every cmim moves by 10 %), the generators' added capacitance and the peak's shift with x, all in the schematic's network at each corner's own trim code, and the spiral model's own error. The lossless ideal network of the synthesis peaks at 1.9003 GHz with 207.5 MHz.

| corner | T (C) | trimmed, after layout (GHz) | trimmed, schematic (GHz) |
|---|---|---|---|
| tt | -30 | 1.8944 | 1.9165 |
| tt | 22 | 1.9008 | 1.9232 |
| tt | 100 | 1.9033 | 1.9253 |
| ss | -30 | 1.8221 | 1.8415 |
| ss | 22 | 1.8375 | 1.8580 |
| ss | 100 | 1.8465 | 1.8672 |
| ff | -30 | 1.9695 | 1.9942 |
| ff | 22 | 1.9713 | 1.9957 |
| ff | 100 | 1.9716 | 1.9952 |

Trimmed and after layout the peak spans 1.8221 to 1.9716 GHz, which leaves 4.1 % below and 3.8 % above for the spiral model's error.

## The schematic over the trim code

<!-- trim study: begin -->
Runs: signoff sim signoff/bpf.toml sp --schematic over every code at tt, ss and ff 22 C, then sp and op at each corner's trim code at -30, 22 and 100 C and sp with --at lbond=1e-12 at tt 22 C (tatra.synth.trim_study), on 2026-12-23. The trim target is -0.75 dB; each corner's trim code is the lowest whose peak S21 reaches it at 22 C.

| corner | trim code | bandwidth (MHz) | peak S21 (dB) | codes that meet bandwidth and insertion loss | solver's trim code |
|---|---|---|---|---|---|
| tt | 39 | 198.1 | -0.73 | 20 to 119 (100 codes) | 36 |
| ss | 116 | 191.4 | -0.74 | 77 to 127 (51 codes) | 106 |
| ff | 6 | 204.4 | -0.61 | 0 to 49 (50 codes) | 4 |

At tt the codes whose current lies within 0.87 to 1.13 of the trimmed one, 31 to 47, give 196.3 to 200.5 MHz and peak S21 of -1.62 to 0.11 dB.

Each corner at its own 22 C trim code over temperature:

| corner | code | T (C) | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | rejection 1.5 / 2.5 GHz (dB) | return loss f0 (dB) | Idd (mA) | x |
|---|---|---|---|---|---|---|---|---|---|
| tt | 39 | -30 | 1.9060 | 198.1 | -0.77 | 29.1 / 24.4 | 23.1 | 1.81 | 0.959 |
| tt | 39 | 22 | 1.9140 | 198.1 | -0.73 | 29.4 / 24.3 | 24.1 | 2.46 | 0.954 |
| tt | 39 | 100 | 1.9170 | 200.9 | -1.65 | 28.7 / 23.3 | 23.2 | 3.38 | 0.867 |
| ss | 116 | -30 | 1.8330 | 194.3 | -1.71 | 24.0 / 25.4 | 4.7 | 1.88 | 0.950 |
| ss | 116 | 22 | 1.8500 | 191.4 | -0.74 | 25.4 / 26.2 | 4.6 | 3.03 | 1.048 |
| ss | 116 | 100 | 1.8620 | 191.9 | -1.00 | 25.6 / 25.8 | 5.9 | 4.81 | 1.003 |
| ff | 6 | -30 | 1.9830 | 203.3 | -0.21 | 33.8 / 22.6 | 8.8 | 1.56 | 0.962 |
| ff | 6 | 22 | 1.9860 | 204.4 | -0.61 | 33.5 / 22.1 | 9.0 | 1.91 | 0.894 |
| ff | 6 | 100 | 1.9870 | 207.9 | -1.74 | 32.4 / 21.0 | 10.0 | 2.40 | 0.773 |

x is |Gneg| at 1.9 GHz of one generator at that code over the spiral's Gloss, both from the solver's models (the generator on the schematic's network, within about 1 % of ngspice's at tt 22 C).

The bond wire at 1 pH in place of 1 nH, tt 22 C at code 39: 195.3 MHz at -0.69 dB against 198.1 MHz at -0.73 dB (+1.4 % and -0.04 dB).

The solver's schematic network against these runs at tt 22 C (tests/test_solver.py holds the same points within 1 %, 5 % and 0.5 dB):

| point | code | f_peak solver / schematic (GHz) | bandwidth solver / schematic (MHz) | peak S21 solver / schematic (dB) |
|---|---|---|---|---|
| trim code | 36 | 1.9232 / 1.9110 (+0.64 %) | 199.8 / 198.9 (+0.45 %) | -0.67 / -1.06 (+0.39 dB) |
| code 0 | 0 | 1.9032 / 1.8970 (+0.33 %) | 221.3 / 222.3 (-0.43 %) | -5.35 / -5.66 (+0.31 dB) |
<!-- trim study: end -->

## The schematic at the sizer's fixed code

<!-- schematic table: begin -->
Runs: signoff sim signoff/bpf.toml BENCH --corner tt,ss,ff --at temp=-30,22,100 --samples 0 -j 6 --at qt_code=36 --schematic for BENCH sp and op, and rneg with --at sweep=1, on 2026-12-23, at code 36.

| corner | T (C) | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | rejection 1.5 GHz (dB) | rejection 2.5 GHz (dB) | return loss f0 (dB) | Idd (mA) | Gloss (mS) | x |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 1.9040 | 198.7 | -1.06 | 28.8 | 24.1 | 22.6 | 1.73 | 4.089 | 0.892 |
| tt | 22 | 1.9110 | 198.9 | -1.06 | 29.0 | 24.0 | 23.4 | 2.35 | 4.729 | 0.900 |
| tt | 100 | 1.9150 | 202.0 | -1.98 | 28.3 | 23.0 | 22.5 | 3.23 | 5.659 | 0.827 |
| ss | -30 | 1.8230 | 215.6 | -5.79 | 20.2 | 21.4 | 6.3 | 0.87 | 4.743 | 0.442 |
| ss | 22 | 1.8270 | 215.2 | -5.76 | 20.3 | 21.4 | 6.3 | 1.40 | 5.528 | 0.535 |
| ss | 100 | 1.8320 | 220.9 | -6.48 | 19.8 | 20.7 | 6.3 | 2.21 | 6.672 | 0.560 |
| ff | -30 | 2.0360 | 193.0 | 5.25 | 39.8 | 27.7 | -1.2 | 2.86 | 3.382 | 1.496 |
| ff | 22 | 2.0420 | 193.5 | 5.11 | 39.8 | 27.3 | -1.0 | 3.52 | 3.869 | 1.392 |
| ff | 100 | 2.0420 | 197.4 | 3.59 | 38.4 | 25.6 | 1.2 | 4.43 | 4.574 | 1.197 |
<!-- schematic table: end -->
