# bpf sizing report

Written by `tatra size --f0 1.9e9 --bw 200e6 --order 2 --topology top-c --z0 50 --keep-best -o designs/bpf.yaml --report doc/bpf_sizing.md --force` (tatra.synth.size); generated, do not edit. The table of the schematic's runs at the end is written by `make bpf-study`.

## Budgets missed

This design misses a budget of the plan, so `tatra size` refuses it unless --keep-best is given. It is kept as the nearest candidate, and each miss stands on signoff/pending:

- supply current: 5.28 mA at ss 100 C is above the budget of 4.50 mA

## The design

| part | value |
|---|---|
| L1, L2 | inductor2, w 21 um, s 2.1 um, d 236.93 um, 2 turns, outer 325.2 um |
| L and Qu at f0 with the decap | 1.883 nH, 9.74 (tt, 22 C) |
| Ce1, Ce2 (node to port) | 1.421 pF (30.73 um square) |
| Cp1, Cp2 (port to VSS) | 1.675 pF (33.365 um square), Qp = 1 |
| C12 (top-C coupling) | 0.273 pF (13.44 um square) |
| Ct1, Ct2 (tank) | 0.530 pF (18.75 um square) |
| decaps at each spiral's return | 4 cap_cmim of 75 um square, 33.8 pF |
| feeds of the returns | rppd w 1 um, l 3.6 um (about 1000 ohm) |
| generators | 2 copies of negres (designs/negres.yaml) |

## Synthesis

We start from the second-order Butterworth prototype (g1 = g2 = 1.4142) at FBW = 0.1053. That gives an external Q of Qe = g0 g1 / FBW = 13.44 and a coupling of k12 = FBW / sqrt(g1 g2) = 0.0744. The loaded Q of the whole filter is QL = f0 / BW = 9.50 (the dissertation's equation 2.4).

Each resonator is the spiral (L = 1.883 nH at f0 with its decap) and a node capacitance Cr = 1/(w0^2 L) = 3.726 pF. Its unloaded Q is Qu = Rp/(w0 L) = 9.74 (equation 2.1), and its port sets Qext = Rp,ext/(w0 L) = Qe (equation 2.3). One port-loaded resonator without compensation would have 1/Q = 1/Qu + 1/Qext, so Q = 5.65 (equation 2.2).

Cohn's estimate IL = 4.343 (g1 + g2) / (FBW Qu,eff) asks for Qu,eff of at least 38.9 to keep the loss within 3 dB, where Qu,eff = Qu/(1 - x) and x = |Gneg|/Gloss. The generators trim the filter to peak S21 = -1 dB, which on the hand model is Qu,eff = 89.4.

The narrowband formulas land wide: the hand model of the trimmed filter came out 1.6 % too wide, so Qe and k12 are taken for 196.9 MHz (Qe = 13.646, k12 = 0.0733). The solver then moves Ct so that the trimmed peak at tt 22 C, with 0.1 pF of wiring allowed at each node, lies on f0.

## Spiral

The spiral's values come from the project's own stated lumped pi-model (models/inductor.spice, with the same equations in tatra.passives.spiral): modified Wheeler inductance, Yue-Wong strip resistance with skin depth at 1.9 GHz and TopMetal2's temperature coefficient, the underpass overlap, the oxide and a 50 ohm cm substrate. No field solver was run, so L and Q carry that model's error.

The geometry search takes the best Q at the target L within an outer diameter of 325.7 um, the most that two spirals one diameter apart leave in 0.4 mm2. The plan aims for Qu of at least 12 at tt 22 C; this spiral reaches 10.63 alone and 9.74 with its decap.

| corner | T (C) | L (nH) | Q | L with decap (nH) | Q with decap |
|---|---|---|---|---|---|
| tt | -30 | 2.101 | 12.27 | 1.884 | 11.27 |
| tt | 22 | 2.100 | 10.63 | 1.883 | 9.74 |
| tt | 100 | 2.099 | 8.91 | 1.882 | 8.14 |
| ss | -30 | 2.100 | 10.37 | 1.903 | 9.58 |
| ss | 22 | 2.099 | 8.92 | 1.902 | 8.22 |
| ss | 100 | 2.098 | 7.41 | 1.901 | 6.81 |
| ff | -30 | 2.101 | 15.17 | 1.860 | 13.86 |
| ff | 22 | 2.101 | 13.30 | 1.860 | 12.11 |
| ff | 100 | 2.100 | 11.30 | 1.860 | 10.25 |

## Port coupling

Each port reaches its node through Ce, with Cp from the port to VSS. The port-state study on the hand model (tatra.synth.ports) finds the ceiling on x, where the ring's decay rate between 5 and 30 ns falls to 0.05 per ns, with each port open and shorted, and the IL floor where peak S21 reaches -3 dB. It ran at L = 1.883 nH.

tap Qp = 1 is chosen: its worst-case window is 0.164 wide in x, at Qu = 6 with parallel loss. Qp is the coupling with the widest worst-case window: for each Qu and loss model the window is the least ceiling over the port states minus the IL floor, its worst case is the least of those, and only couplings whose window stays open at every Qu and loss are eligible. Equal windows go to the smaller Qp.

| coupling | Cpar/Cr | loss | row | Qu 6 | Qu 8 | Qu 10 | Qu 12 | Qu 14 |
|---|---|---|---|---|---|---|---|---|
| plain Ce | 0.167 | series | ceiling, both 50 ohm | 1.347 | 1.493 | 1.638 | 1.783 | 1.928 |
| plain Ce | 0.167 | series | ceiling, RF_IN open | 0.830 | 0.839 | 0.847 | 0.855 | 0.864 |
| plain Ce | 0.167 | series | ceiling, RF_IN shorted | 1.188 | 1.226 | 1.262 | 1.298 | 1.333 |
| plain Ce | 0.167 | series | ceiling, RF_OUT open | 0.830 | 0.839 | 0.847 | 0.855 | 0.864 |
| plain Ce | 0.167 | series | ceiling, RF_OUT shorted | 1.188 | 1.226 | 1.262 | 1.298 | 1.333 |
| plain Ce | 0.167 | series | IL floor (both 50 ohm) | 0.816 | 0.768 | 0.719 | 0.669 | 0.618 |
| plain Ce | 0.167 | series | window | 0.014 | 0.071 | 0.128 | 0.187 | 0.246 |
| plain Ce | 0.167 | parallel | ceiling, both 50 ohm | 1.367 | 1.489 | 1.611 | 1.734 | 1.856 |
| plain Ce | 0.167 | parallel | ceiling, RF_IN open | 1.025 | 1.033 | 1.041 | 1.049 | 1.057 |
| plain Ce | 0.167 | parallel | ceiling, RF_IN shorted | 1.107 | 1.142 | 1.178 | 1.214 | 1.249 |
| plain Ce | 0.167 | parallel | ceiling, RF_OUT open | 1.025 | 1.033 | 1.041 | 1.049 | 1.057 |
| plain Ce | 0.167 | parallel | ceiling, RF_OUT shorted | 1.107 | 1.142 | 1.178 | 1.214 | 1.249 |
| plain Ce | 0.167 | parallel | IL floor (both 50 ohm) | 0.843 | 0.791 | 0.738 | 0.686 | 0.634 |
| plain Ce | 0.167 | parallel | window | 0.182 | 0.242 | 0.303 | 0.363 | 0.424 |
| tap Qp = 0.5 | 0.191 | series | ceiling, both 50 ohm | 1.337 | 1.477 | 1.617 | 1.757 | 1.897 |
| tap Qp = 0.5 | 0.191 | series | ceiling, RF_IN open | 0.979 | 1.009 | 1.040 | 1.070 | 1.100 |
| tap Qp = 0.5 | 0.191 | series | ceiling, RF_IN shorted | 1.170 | 1.186 | 1.203 | 1.219 | 1.236 |
| tap Qp = 0.5 | 0.191 | series | ceiling, RF_OUT open | 0.979 | 1.009 | 1.040 | 1.070 | 1.100 |
| tap Qp = 0.5 | 0.191 | series | ceiling, RF_OUT shorted | 1.170 | 1.186 | 1.203 | 1.219 | 1.236 |
| tap Qp = 0.5 | 0.191 | series | IL floor (both 50 ohm) | 0.816 | 0.768 | 0.719 | 0.668 | 0.618 |
| tap Qp = 0.5 | 0.191 | series | window | 0.163 | 0.241 | 0.321 | 0.401 | 0.482 |
| tap Qp = 0.5 | 0.191 | parallel | ceiling, both 50 ohm | 1.379 | 1.506 | 1.632 | 1.759 | 1.885 |
| tap Qp = 0.5 | 0.191 | parallel | ceiling, RF_IN open | 1.090 | 1.120 | 1.150 | 1.180 | 1.210 |
| tap Qp = 0.5 | 0.191 | parallel | ceiling, RF_IN shorted | 1.049 | 1.066 | 1.082 | 1.098 | 1.115 |
| tap Qp = 0.5 | 0.191 | parallel | ceiling, RF_OUT open | 1.090 | 1.120 | 1.150 | 1.180 | 1.210 |
| tap Qp = 0.5 | 0.191 | parallel | ceiling, RF_OUT shorted | 1.049 | 1.066 | 1.082 | 1.098 | 1.115 |
| tap Qp = 0.5 | 0.191 | parallel | IL floor (both 50 ohm) | 0.843 | 0.791 | 0.738 | 0.686 | 0.634 |
| tap Qp = 0.5 | 0.191 | parallel | window | 0.206 | 0.275 | 0.344 | 0.412 | 0.481 |
| tap Qp = 1 | 0.248 | series | ceiling, both 50 ohm | 1.331 | 1.468 | 1.605 | 1.741 | 1.878 |
| tap Qp = 1 | 0.248 | series | ceiling, RF_IN open | 1.029 | 1.070 | 1.111 | 1.151 | 1.192 |
| tap Qp = 1 | 0.248 | series | ceiling, RF_IN shorted | 1.175 | 1.177 | 1.180 | 1.182 | 1.184 |
| tap Qp = 1 | 0.248 | series | ceiling, RF_OUT open | 1.029 | 1.070 | 1.111 | 1.151 | 1.192 |
| tap Qp = 1 | 0.248 | series | ceiling, RF_OUT shorted | 1.175 | 1.177 | 1.180 | 1.182 | 1.184 |
| tap Qp = 1 | 0.248 | series | IL floor (both 50 ohm) | 0.816 | 0.768 | 0.719 | 0.669 | 0.618 |
| tap Qp = 1 | 0.248 | series | window | 0.214 | 0.302 | 0.392 | 0.482 | 0.566 |
| tap Qp = 1 | 0.248 | parallel | ceiling, both 50 ohm | 1.387 | 1.515 | 1.644 | 1.773 | 1.902 |
| tap Qp = 1 | 0.248 | parallel | ceiling, RF_IN open | 1.121 | 1.161 | 1.201 | 1.242 | 1.282 |
| tap Qp = 1 | 0.248 | parallel | ceiling, RF_IN shorted | 1.007 | 1.010 | 1.012 | 1.014 | 1.017 |
| tap Qp = 1 | 0.248 | parallel | ceiling, RF_OUT open | 1.121 | 1.161 | 1.201 | 1.242 | 1.282 |
| tap Qp = 1 | 0.248 | parallel | ceiling, RF_OUT shorted | 1.007 | 1.010 | 1.012 | 1.014 | 1.017 |
| tap Qp = 1 | 0.248 | parallel | IL floor (both 50 ohm) | 0.843 | 0.791 | 0.739 | 0.686 | 0.634 |
| tap Qp = 1 | 0.248 | parallel | window | 0.164 | 0.219 | 0.273 | 0.328 | 0.383 |
| tap Qp = 2 | 0.402 | series | ceiling, both 50 ohm | 1.327 | 1.462 | 1.597 | 1.731 | 1.866 |
| tap Qp = 2 | 0.402 | series | ceiling, RF_IN open | 1.067 | 1.115 | 1.164 | 1.212 | 1.261 |
| tap Qp = 2 | 0.402 | series | ceiling, RF_IN shorted | 1.241 | 1.230 | 1.218 | 1.206 | 1.194 |
| tap Qp = 2 | 0.402 | series | ceiling, RF_OUT open | 1.067 | 1.115 | 1.164 | 1.212 | 1.261 |
| tap Qp = 2 | 0.402 | series | ceiling, RF_OUT shorted | 1.241 | 1.230 | 1.218 | 1.206 | 1.194 |
| tap Qp = 2 | 0.402 | series | IL floor (both 50 ohm) | 0.816 | 0.768 | 0.719 | 0.669 | 0.619 |
| tap Qp = 2 | 0.402 | series | window | 0.251 | 0.347 | 0.445 | 0.537 | 0.575 |
| tap Qp = 2 | 0.402 | parallel | ceiling, both 50 ohm | 1.391 | 1.521 | 1.652 | 1.782 | 1.912 |
| tap Qp = 2 | 0.402 | parallel | ceiling, RF_IN open | 1.145 | 1.194 | 1.242 | 1.291 | 1.339 |
| tap Qp = 2 | 0.402 | parallel | ceiling, RF_IN shorted | 0.964 | 0.952 | 0.941 | 0.929 | 0.917 |
| tap Qp = 2 | 0.402 | parallel | ceiling, RF_OUT open | 1.145 | 1.194 | 1.242 | 1.291 | 1.339 |
| tap Qp = 2 | 0.402 | parallel | ceiling, RF_OUT shorted | 0.964 | 0.952 | 0.941 | 0.929 | 0.917 |
| tap Qp = 2 | 0.402 | parallel | IL floor (both 50 ohm) | 0.843 | 0.791 | 0.739 | 0.686 | 0.634 |
| tap Qp = 2 | 0.402 | parallel | window | 0.121 | 0.162 | 0.202 | 0.242 | 0.283 |

## Budgets that bind together

The chosen candidate is L 2.10 nH with 2 generator pairs. At each corner and temperature the generators must give the Gneg that brings the filter to the trim target there (x = 1 - Qu/Qu,eff), which sets their current, their margin a = gm/(w (C1' + C2')) and the capacitance they add. Where the current falls below the least density of the sg13_lv_nmos table it is given as a bound, with a and Cadd at that bound. Ct's room is what the node leaves after C12, the tap, the generators and the wiring allowance, with cmim at typical.

| corner | T (C) | Qu | Gloss (mS) | x | Gneg per node (mS) | I per generator (mA) | a | supply (mA) | Cadd per node (pF) | Ct room (pF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 11.27 | 3.947 | 0.874 | -3.450 | at most 0.800 | 0.190 | 1.70 | 2.046 | 0.390 |
| tt | 22 | 9.74 | 4.566 | 0.891 | -4.068 | 1.087 | 0.227 | 2.31 | 2.019 | 0.418 |
| tt | 100 | 8.14 | 5.465 | 0.909 | -4.967 | 1.919 | 0.301 | 4.08 | 1.959 | 0.477 |
| ss | -30 | 9.58 | 4.595 | 0.893 | -4.103 | 0.902 | 0.199 | 1.92 | 2.216 | 0.413 |
| ss | 22 | 8.22 | 5.356 | 0.908 | -4.864 | 1.346 | 0.247 | 2.86 | 2.176 | 0.454 |
| ss | 100 | 6.81 | 6.467 | 0.924 | -5.975 | 2.484 | 0.332 | 5.28 | 2.097 | 0.537 |
| ff | -30 | 13.86 | 3.249 | 0.845 | -2.746 | at most 0.800 | 0.207 | 1.70 | 1.863 | 0.382 |
| ff | 22 | 12.11 | 3.717 | 0.865 | -3.214 | 0.809 | 0.197 | 1.72 | 1.865 | 0.381 |
| ff | 100 | 10.25 | 4.394 | 0.885 | -3.890 | 1.296 | 0.255 | 2.75 | 1.826 | 0.417 |

| budget | limit | figure | verdict |
|---|---|---|---|
| supply current at the worst point | 4.5 mA | 5.28 mA | missed |
| Ct at every corner and temperature, peak centred | 0.3 pF or more | 0.493 pF | met |
| rising branch, a at every point | 0.5 or less | 0.332 | met |

The same spiral and pairs with one input changed, before the peak is centred:

| change | worst supply (mA) | Ct room (pF) | verdict |
|---|---|---|---|
| as sized | 5.28 | 0.381 | supply current: 5.28 mA at ss 100 C is above the budget of 4.50 mA |
| trim target -1.5 dB | 4.97 | 0.380 | supply current: 4.97 mA at ss 100 C is above the budget of 4.50 mA |
| trim target -2.0 dB | 4.63 | 0.380 | supply current: 4.63 mA at ss 100 C is above the budget of 4.50 mA |
| 6 decaps per spiral | 4.59 | 0.268 | supply current: 4.59 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = 0.268 pF at ff 22 C is below 0.30 pF |
| 8 decaps per spiral | 4.30 | 0.215 | tank capacitance: Ct = 0.215 pF at ff 22 C is below 0.30 pF |

Every candidate of the scan:

| L (nH) | pairs | spiral | Qu | worst supply (mA) | Ct room (pF) | verdict |
|---|---|---|---|---|---|---|
| 1.5 | 1 |  |  |  |  | rising branch: Gneg -5.857 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 1.6 | 1 |  |  |  |  | rising branch: Gneg -5.007 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 1.7 | 1 |  |  |  |  | rising branch: Gneg -4.370 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 1.8 | 1 |  |  |  |  | rising branch: Gneg -3.896 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 1.9 | 1 |  |  |  |  | rising branch: Gneg -4.163 mS is needed at tt 22 C, and the most with a <= 0.5 is -3.561 mS at 1.79 mA per generator |
| 2.0 | 1 |  |  |  |  | rising branch: Gneg -4.087 mS is needed at tt 22 C, and the most with a <= 0.5 is -3.561 mS at 1.79 mA per generator |
| 2.1 | 1 |  |  |  |  | rising branch: Gneg -4.060 mS is needed at tt 22 C, and the most with a <= 0.5 is -3.561 mS at 1.79 mA per generator |
| 2.2 | 1 |  |  |  |  | rising branch: Gneg -4.086 mS is needed at tt 22 C, and the most with a <= 0.5 is -3.561 mS at 1.79 mA per generator |
| 2.3 | 1 |  |  |  |  | rising branch: Gneg -4.091 mS is needed at tt 22 C, and the most with a <= 0.5 is -3.561 mS at 1.79 mA per generator |
| 2.4 | 1 |  |  |  |  | rising branch: Gneg -4.237 mS is needed at tt 22 C, and the most with a <= 0.5 is -3.561 mS at 1.79 mA per generator |
| 2.5 | 1 |  |  |  |  | rising branch: Gneg -3.671 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 2.6 | 1 |  |  |  |  | rising branch: Gneg -3.835 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 2.7 | 1 |  |  |  |  | rising branch: Gneg -4.089 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 2.8 | 1 |  |  |  |  | rising branch: Gneg -4.151 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 2.9 | 1 |  |  |  |  | rising branch: Gneg -3.666 mS is needed at tt -30 C, and the most with a <= 0.5 is -3.632 mS at 1.68 mA per generator |
| 3.0 | 1 |  |  |  |  | rising branch: Gneg -4.092 mS is needed at tt 22 C, and the most with a <= 0.5 is -3.561 mS at 1.79 mA per generator |
| 3.1 | 1 |  |  |  |  | rising branch: Gneg -3.785 mS is needed at tt 22 C, and the most with a <= 0.5 is -3.561 mS at 1.79 mA per generator |
| 3.2 | 1 |  |  |  |  | rising branch: Gneg -4.259 mS is needed at tt 100 C, and the most with a <= 0.5 is -3.441 mS at 2.04 mA per generator |
| 3.3 | 1 |  |  |  |  | rising branch: Gneg -3.970 mS is needed at tt 100 C, and the most with a <= 0.5 is -3.441 mS at 2.04 mA per generator |
| 1.5 | 2 |  |  |  |  | rising branch: Gneg -8.509 mS is needed at tt 100 C, and the most with a <= 0.5 is -6.882 mS at 4.08 mA per generator |
| 1.6 | 2 |  |  |  |  | rising branch: Gneg -7.280 mS is needed at tt 100 C, and the most with a <= 0.5 is -6.882 mS at 4.08 mA per generator |
| 1.7 | 2 | 2 x 23 um, outer 296 um | 9.70 | 9.24 | 1.193 | supply current: 9.24 mA at ss 100 C is above the budget of 4.50 mA |
| 1.8 | 2 | 2 x 24 um, outer 311 um | 10.15 | 6.96 | 0.947 | supply current: 6.96 mA at ss 100 C is above the budget of 4.50 mA |
| 1.9 | 2 | 2 x 25 um, outer 325 um | 10.52 | 5.52 | 0.733 | supply current: 5.52 mA at ss 100 C is above the budget of 4.50 mA |
| 2.0 | 2 | 2 x 23 um, outer 326 um | 10.17 | 5.33 | 0.541 | supply current: 5.33 mA at ss 100 C is above the budget of 4.50 mA |
| 2.1 | 2 | 2 x 21 um, outer 325 um | 9.74 | 5.26 | 0.370 | supply current: 5.26 mA at ss 100 C is above the budget of 4.50 mA |
| 2.2 | 2 | 2 x 19 um, outer 324 um | 9.25 | 5.33 | 0.218 | supply current: 5.33 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = 0.218 pF at ff 22 C is below 0.30 pF |
| 2.3 | 2 | 2 x 17.5 um, outer 326 um | 8.84 | 5.34 | 0.081 | supply current: 5.34 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = 0.081 pF at ff 22 C is below 0.30 pF |
| 2.4 | 2 | 2 x 15.5 um, outer 324 um | 8.21 | 5.72 | -0.043 | supply current: 5.72 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.043 pF at ff -30 C is below 0.30 pF |
| 2.5 | 2 | 2 x 14 um, outer 324 um | 7.75 | 5.99 | -0.155 | supply current: 5.99 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.155 pF at ff -30 C is below 0.30 pF |
| 2.6 | 2 | 2 x 12.5 um, outer 324 um | 7.16 | 6.59 | -0.258 | supply current: 6.59 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.258 pF at ff -30 C is below 0.30 pF |
| 2.7 | 2 | 2 x 11 um, outer 324 um | 6.51 | 7.52 | -0.352 | supply current: 7.52 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.352 pF at ff -30 C is below 0.30 pF |
| 2.8 | 2 | 3 x 9.5 um, outer 211 um | 6.22 | 7.41 | -0.441 | supply current: 7.41 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.441 pF at ff -30 C is below 0.30 pF |
| 2.9 | 2 | 3 x 10 um, outer 219 um | 6.71 | 5.81 | -0.519 | supply current: 5.81 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.519 pF at ff -30 C is below 0.30 pF |
| 3.0 | 2 | 3 x 10 um, outer 224 um | 6.78 | 5.28 | -0.593 | supply current: 5.28 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.593 pF at ff 22 C is below 0.30 pF |
| 3.1 | 2 | 3 x 10.5 um, outer 232 um | 7.06 | 4.46 | -0.662 | tank capacitance: Ct = -0.662 pF at ff 22 C is below 0.30 pF |
| 3.2 | 2 | 3 x 11 um, outer 240 um | 7.32 | 3.87 | -0.725 | tank capacitance: Ct = -0.725 pF at ff 22 C is below 0.30 pF |
| 3.3 | 2 | 3 x 11.5 um, outer 248 um | 7.57 | 3.43 | -0.784 | tank capacitance: Ct = -0.784 pF at ff 22 C is below 0.30 pF |
| 1.5 | 3 | 2 x 20 um, outer 262 um | 8.47 | 10.41 | 0.769 | supply current: 10.41 mA at ss 100 C is above the budget of 4.50 mA |
| 1.6 | 3 | 2 x 21.5 um, outer 279 um | 9.13 | 7.47 | 0.441 | supply current: 7.47 mA at ss 100 C is above the budget of 4.50 mA |
| 1.7 | 3 | 2 x 23 um, outer 296 um | 9.70 | 5.67 | 0.161 | supply current: 5.67 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = 0.161 pF at ff 22 C is below 0.30 pF |
| 1.8 | 3 | 2 x 24 um, outer 311 um | 10.15 | 4.60 | -0.085 | supply current: 4.60 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.085 pF at ff 100 C is below 0.30 pF |
| 1.9 | 3 | 2 x 25 um, outer 325 um | 10.52 | 3.80 | -0.307 | tank capacitance: Ct = -0.307 pF at ff 100 C is below 0.30 pF |
| 2.0 | 3 | 2 x 23 um, outer 326 um | 10.17 | 3.69 | -0.499 | tank capacitance: Ct = -0.499 pF at ff 100 C is below 0.30 pF |
| 2.1 | 3 | 2 x 21 um, outer 325 um | 9.74 | 3.65 | -0.669 | tank capacitance: Ct = -0.669 pF at ff 100 C is below 0.30 pF |
| 2.2 | 3 | 2 x 19 um, outer 324 um | 9.25 | 3.69 | -0.821 | tank capacitance: Ct = -0.821 pF at ff 100 C is below 0.30 pF |
| 2.3 | 3 | 2 x 17.5 um, outer 326 um | 8.84 | 3.69 | -0.959 | tank capacitance: Ct = -0.959 pF at ff 100 C is below 0.30 pF |
| 2.4 | 3 | 2 x 15.5 um, outer 324 um | 8.21 | 3.92 | -1.083 | tank capacitance: Ct = -1.083 pF at ff 100 C is below 0.30 pF |
| 2.5 | 3 | 2 x 14 um, outer 324 um | 7.75 | 4.07 | -1.195 | tank capacitance: Ct = -1.195 pF at ff 100 C is below 0.30 pF |
| 2.6 | 3 | 2 x 12.5 um, outer 324 um | 7.16 | 4.39 | -1.295 | tank capacitance: Ct = -1.295 pF at ff 100 C is below 0.30 pF |
| 2.7 | 3 | 2 x 11 um, outer 324 um | 6.51 | 4.96 | -1.382 | supply current: 4.96 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -1.382 pF at ff 22 C is below 0.30 pF |
| 2.8 | 3 | 3 x 9.5 um, outer 211 um | 6.22 | 4.89 | -1.471 | supply current: 4.89 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -1.471 pF at ff 22 C is below 0.30 pF |
| 2.9 | 3 | 3 x 10 um, outer 219 um | 6.71 | 3.97 | -1.560 | tank capacitance: Ct = -1.560 pF at ff 100 C is below 0.30 pF |
| 3.0 | 3 | 3 x 10 um, outer 224 um | 6.78 | 3.66 | -1.633 | tank capacitance: Ct = -1.633 pF at ff 100 C is below 0.30 pF |
| 3.1 | 3 | 3 x 10.5 um, outer 232 um | 7.06 | 3.23 | -1.700 | tank capacitance: Ct = -1.700 pF at ff 100 C is below 0.30 pF |
| 3.2 | 3 | 3 x 11 um, outer 240 um | 7.32 | 2.91 | -1.763 | tank capacitance: Ct = -1.763 pF at ff 100 C is below 0.30 pF |
| 3.3 | 3 | 3 x 11.5 um, outer 248 um | 7.57 | 2.66 | -1.822 | tank capacitance: Ct = -1.822 pF at ff 100 C is below 0.30 pF |

## f_peak budget

The row holds f_peak within 1.75 to 2.05 GHz. The budget is the cap corners (every cmim moves by 10 %), the generators' added capacitance and the peak's shift with x, all in the hand model of the drawn filter below, and the spiral model's own error, which we allow 2 % for. The lossless network peaks at 1.9003 GHz with 204.3 MHz.

| corner | T (C) | trimmed, after layout (GHz) | trimmed, schematic (GHz) | present fixed bias, schematic (GHz) | x trimmed | x at fixed bias |
|---|---|---|---|---|---|---|
| tt | -30 | 1.8910 | 1.9198 | 2.0146 | 0.874 | 1.665 |
| tt | 22 | 1.8999 | 1.9294 | 2.0052 | 0.891 | 1.372 |
| tt | 100 | 1.9178 | 1.9486 | 1.9794 | 0.909 | 1.049 |
| ss | -30 | 1.8047 | 1.8298 | 1.9125 | 0.893 | 1.548 |
| ss | 22 | 1.8141 | 1.8399 | 1.8974 | 0.908 | 1.257 |
| ss | 100 | 1.8328 | 1.8599 | 1.8643 | 0.924 | 0.946 |
| ff | -30 | 1.9944 | 2.0278 | 1.9760 | 0.845 | 1.929 |
| ff | 22 | 1.9961 | 2.0298 | 2.1329 | 0.865 | 1.610 |
| ff | 100 | 2.0115 | 2.0464 | 2.1151 | 0.885 | 1.248 |

Trimmed and after layout the peak spans 1.8047 to 2.0115 GHz, which leaves 3.1 % below and 1.9 % above for the spiral model's error.

## The schematic at the present fixed bias

<!-- schematic table: begin -->
Runs: signoff sim signoff/bpf.toml BENCH --corner tt,ss,ff --at temp=-30,22,100 --samples 0 -j 4 --schematic for BENCH sp, op and rneg, on 2026-12-23.

| corner | T (C) | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | rejection 1.5 GHz (dB) | rejection 2.5 GHz (dB) | return loss f0 (dB) | Idd (mA) | Gloss (mS) | x |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 1.9740 | 25.3 | 14.90 | 48.6 | 42.3 | 1.1 | 5.57 | 3.947 | 1.720 |
| tt | 22 | 1.9700 | 10.6 | 21.89 | 55.4 | 49.5 | 8.7 | 5.59 | 4.566 | 1.428 |
| tt | 100 | 1.9550 | 88.6 | 5.22 | 38.6 | 33.2 | 16.1 | 5.59 | 5.465 | 1.099 |
| ss | -30 | 1.8860 | 30.0 | 12.57 | 41.6 | 42.3 | -9.9 | 4.76 | 4.595 | 1.472 |
| ss | 22 | 1.8750 | 98.0 | 4.51 | 33.4 | 34.4 | -2.6 | 4.80 | 5.356 | 1.203 |
| ss | 100 | 1.8530 | 150.8 | -1.97 | 26.9 | 28.2 | 2.7 | 4.83 | 6.467 | 0.912 |
| ff | -30 | 1.9610 | 30.4 | 12.23 | 50.5 | 36.3 | -4.9 | 6.53 | 3.249 | 2.140 |
| ff | 22 | 1.9540 | 1.4 | 42.65 | 80.8 | 67.0 | -4.6 | 6.52 | 3.717 | 1.799 |
| ff | 100 | 2.0640 | 15.5 | 19.37 | 57.3 | 44.2 | -2.9 | 6.47 | 4.394 | 1.408 |
<!-- schematic table: end -->
