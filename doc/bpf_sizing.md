# bpf sizing report

Written by `tatra size --f0 1.9e9 --bw 200e6 --order 2 --topology top-c --z0 50 -o designs/bpf.yaml --report doc/bpf_sizing.md --force` (tatra.synth.size); generated, do not edit. The table of the schematic's runs at the end is written by `make bpf-study`.

## The design

| part | value |
|---|---|
| L1, L2 | inductor2, w 23 um, s 2.1 um, d 229.34 um, 2 turns, outer 325.6 um |
| L and Qu at f0 with the decap | 1.783 nH, 10.17 (tt, 22 C) |
| Ce1, Ce2 (node to port) | 1.482 pF (31.375 um square) |
| Cp1, Cp2 (port to VSS) | 1.675 pF (33.365 um square), Qp = 1 |
| C12 (top-C coupling) | 0.288 pF (13.8 um square) |
| Ct1, Ct2 (tank) | 0.527 pF (18.695 um square) |
| decaps at each spiral's return | 4 cap_cmim of 75 um square, 33.8 pF |
| feeds of the returns | rppd w 1 um, l 3.6 um (about 1000 ohm) |
| generators | 1 copies of negres (designs/negres.yaml) |

## Synthesis

We start from the second-order Butterworth prototype (g1 = g2 = 1.4142) at FBW = 0.1053. That gives an external Q of Qe = g0 g1 / FBW = 13.44 and a coupling of k12 = FBW / sqrt(g1 g2) = 0.0744. The loaded Q of the whole filter is QL = f0 / BW = 9.50 (the dissertation's equation 2.4).

Each resonator is the spiral (L = 1.783 nH at f0 with its decap) and a node capacitance Cr = 1/(w0^2 L) = 3.935 pF. Its unloaded Q is Qu = Rp/(w0 L) = 10.17 (equation 2.1), and its port sets Qext = Rp,ext/(w0 L) = Qe (equation 2.3). One port-loaded resonator without compensation would have 1/Q = 1/Qu + 1/Qext, so Q = 5.79 (equation 2.2).

Cohn's estimate IL = 4.343 (g1 + g2) / (FBW Qu,eff) asks for Qu,eff of at least 38.9 to keep the loss within 3 dB, where Qu,eff = Qu/(1 - x) and x = |Gneg|/Gloss. The generators trim the filter to peak S21 = -1 dB, which on the hand model is Qu,eff = 89.6.

The narrowband formulas land wide: the hand model of the trimmed filter came out 1.7 % too wide, so Qe and k12 are taken for 196.6 MHz (Qe = 13.666, k12 = 0.0732). The solver then moves Ct so that the trimmed peak at tt 22 C, with 0.1 pF of wiring allowed at each node, lies on f0.

## Spiral

The spiral's values come from the project's own stated lumped pi-model (models/inductor.spice, with the same equations in tatra.passives.spiral): modified Wheeler inductance, Yue-Wong strip resistance with skin depth at 1.9 GHz and TopMetal2's temperature coefficient, the underpass overlap, the oxide and a 50 ohm cm substrate. No field solver was run, so L and Q carry that model's error.

The geometry search takes the best Q at the target L within an outer diameter of 325.7 um, the most that two spirals one diameter apart leave in 0.4 mm2. The plan aims for Qu of at least 12 at tt 22 C; this spiral reaches 11.14 alone and 10.17 with its decap.

| corner | T (C) | L (nH) | Q | L with decap (nH) | Q with decap |
|---|---|---|---|---|---|
| tt | -30 | 2.001 | 12.84 | 1.784 | 11.75 |
| tt | 22 | 2.000 | 11.14 | 1.783 | 10.17 |
| tt | 100 | 1.999 | 9.34 | 1.782 | 8.50 |
| ss | -30 | 2.000 | 10.87 | 1.803 | 10.01 |
| ss | 22 | 1.999 | 9.35 | 1.802 | 8.59 |
| ss | 100 | 1.998 | 7.77 | 1.801 | 7.12 |
| ff | -30 | 2.001 | 15.86 | 1.760 | 14.43 |
| ff | 22 | 2.001 | 13.91 | 1.760 | 12.62 |
| ff | 100 | 2.000 | 11.82 | 1.759 | 10.68 |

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

The chosen candidate is L 2.00 nH with 1 generator pair. At each corner and temperature the generators must give the Gneg that brings the filter to the trim target there (x = 1 - Qu/Qu,eff), which sets their current, their margin a = gm/(w (C1' + C2')) and the capacitance they add. Where the current falls below the least density of the sg13_lv_nmos table it is given as a bound, with a and Cadd at that bound. Ct's room is what the node leaves after C12, the tap, the generators and the wiring allowance, with cmim at typical.

| corner | T (C) | Qu | Gloss (mS) | x | Gneg per node (mS) | I per generator (mA) | a | supply (mA) | Cadd per node (pF) | Ct room (pF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 11.75 | 3.996 | 0.869 | -3.472 | 0.704 | 0.217 | 1.46 | 2.224 | 0.384 |
| tt | 22 | 10.17 | 4.621 | 0.886 | -4.097 | 0.974 | 0.258 | 2.00 | 2.199 | 0.409 |
| tt | 100 | 8.50 | 5.530 | 0.905 | -5.005 | 1.600 | 0.328 | 3.25 | 2.151 | 0.457 |
| ss | -30 | 10.01 | 4.643 | 0.888 | -4.125 | 0.774 | 0.226 | 1.60 | 2.382 | 0.409 |
| ss | 22 | 8.59 | 5.412 | 0.904 | -4.893 | 1.080 | 0.271 | 2.21 | 2.350 | 0.443 |
| ss | 100 | 7.12 | 6.533 | 0.921 | -6.014 | 1.827 | 0.350 | 3.71 | 2.289 | 0.509 |
| ff | -30 | 14.43 | 3.297 | 0.839 | -2.766 | 0.572 | 0.200 | 1.20 | 2.069 | 0.359 |
| ff | 22 | 12.62 | 3.772 | 0.859 | -3.240 | 0.808 | 0.234 | 1.67 | 2.051 | 0.375 |
| ff | 100 | 10.68 | 4.458 | 0.881 | -3.927 | 1.202 | 0.292 | 2.46 | 2.018 | 0.405 |

| budget | limit | figure | verdict |
|---|---|---|---|
| supply current at the worst point | 4.5 mA | 3.71 mA | met |
| Ct at every corner and temperature, peak centred | 0.3 pF or more | 0.477 pF | met |
| rising branch, a at every point | 0.5 or less | 0.350 | met |

The same spiral and pairs with one input changed, before the peak is centred:

| change | worst supply (mA) | Ct room (pF) | verdict |
|---|---|---|---|
| as sized | 3.71 | 0.359 | meets every budget |
| trim target -1.5 dB | 3.56 | 0.356 | meets every budget |
| trim target -2.0 dB | 3.41 | 0.354 | meets every budget |
| 6 decaps per spiral | 3.39 | 0.231 | tank capacitance: Ct = 0.231 pF at ff -30 C is below 0.30 pF |
| 8 decaps per spiral | 3.22 | 0.171 | tank capacitance: Ct = 0.171 pF at ff -30 C is below 0.30 pF |

Every candidate of the scan:

| L (nH) | pairs | spiral | Qu | worst supply (mA) | Ct room (pF) | verdict |
|---|---|---|---|---|---|---|
| 1.5 | 1 |  |  |  |  | rising branch: Gneg -8.509 mS is needed at tt 100 C, and the most with a <= 0.5 is -6.937 mS at 2.79 mA per generator |
| 1.6 | 1 |  |  |  |  | rising branch: Gneg -7.280 mS is needed at tt 100 C, and the most with a <= 0.5 is -6.937 mS at 2.79 mA per generator |
| 1.7 | 1 | 2 x 23 um, outer 296 um | 9.70 | 5.70 | 1.009 | supply current: 5.70 mA at ss 100 C is above the budget of 4.50 mA |
| 1.8 | 1 | 2 x 24 um, outer 311 um | 10.15 | 4.48 | 0.757 | meets every budget |
| 1.9 | 1 | 2 x 25 um, outer 325 um | 10.52 | 3.80 | 0.539 | meets every budget |
| 2.0 | 1 | 2 x 23 um, outer 326 um | 10.17 | 3.70 | 0.347 | meets every budget |
| 2.1 | 1 | 2 x 21 um, outer 325 um | 9.74 | 3.67 | 0.176 | tank capacitance: Ct = 0.176 pF at ff -30 C is below 0.30 pF |
| 2.2 | 1 | 2 x 19 um, outer 324 um | 9.25 | 3.70 | 0.024 | tank capacitance: Ct = 0.024 pF at ff -30 C is below 0.30 pF |
| 2.3 | 1 | 2 x 17.5 um, outer 326 um | 8.84 | 3.71 | -0.113 | tank capacitance: Ct = -0.113 pF at ff -30 C is below 0.30 pF |
| 2.4 | 1 | 2 x 15.5 um, outer 324 um | 8.21 | 3.89 | -0.236 | tank capacitance: Ct = -0.236 pF at ff -30 C is below 0.30 pF |
| 2.5 | 1 | 2 x 14 um, outer 324 um | 7.75 | 4.02 | -0.348 | tank capacitance: Ct = -0.348 pF at ff -30 C is below 0.30 pF |
| 2.6 | 1 | 2 x 12.5 um, outer 324 um | 7.16 | 4.30 | -0.448 | tank capacitance: Ct = -0.448 pF at ff -30 C is below 0.30 pF |
| 2.7 | 1 | 2 x 11 um, outer 324 um | 6.51 | 4.80 | -0.539 | supply current: 4.80 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.539 pF at ff -30 C is below 0.30 pF |
| 2.8 | 1 | 3 x 9.5 um, outer 211 um | 6.22 | 4.74 | -0.625 | supply current: 4.74 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.625 pF at ff -30 C is below 0.30 pF |
| 2.9 | 1 | 3 x 10 um, outer 219 um | 6.71 | 3.94 | -0.712 | tank capacitance: Ct = -0.712 pF at ff -30 C is below 0.30 pF |
| 3.0 | 1 | 3 x 10 um, outer 224 um | 6.78 | 3.68 | -0.787 | tank capacitance: Ct = -0.787 pF at ff -30 C is below 0.30 pF |
| 3.1 | 1 | 3 x 10.5 um, outer 232 um | 7.06 | 3.32 | -0.857 | tank capacitance: Ct = -0.857 pF at ff -30 C is below 0.30 pF |
| 3.2 | 1 | 3 x 11 um, outer 240 um | 7.32 | 2.93 | -0.922 | tank capacitance: Ct = -0.922 pF at ff -30 C is below 0.30 pF |
| 3.3 | 1 | 3 x 11.5 um, outer 248 um | 7.57 | 2.63 | -0.982 | tank capacitance: Ct = -0.982 pF at ff -30 C is below 0.30 pF |
| 1.5 | 2 | 2 x 20 um, outer 262 um | 8.47 | 5.76 | -0.657 | supply current: 5.76 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.657 pF at ff -30 C is below 0.30 pF |
| 1.6 | 2 | 2 x 21.5 um, outer 279 um | 9.13 | 4.66 | -0.988 | supply current: 4.66 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -0.988 pF at ff -30 C is below 0.30 pF |
| 1.7 | 2 | 2 x 23 um, outer 296 um | 9.70 | 4.00 | -1.270 | tank capacitance: Ct = -1.270 pF at ff -30 C is below 0.30 pF |
| 1.8 | 2 | 2 x 24 um, outer 311 um | 10.15 | 3.58 | -1.515 | tank capacitance: Ct = -1.515 pF at ff -30 C is below 0.30 pF |
| 1.9 | 2 | 2 x 25 um, outer 325 um | 10.52 | 3.23 | -1.730 | tank capacitance: Ct = -1.730 pF at ff -30 C is below 0.30 pF |
| 2.0 | 2 | 2 x 23 um, outer 326 um | 10.17 | 3.15 | -1.921 | tank capacitance: Ct = -1.921 pF at ff -30 C is below 0.30 pF |
| 2.1 | 2 | 2 x 21 um, outer 325 um | 9.74 | 3.13 | -2.091 | tank capacitance: Ct = -2.091 pF at ff -30 C is below 0.30 pF |
| 2.2 | 2 | 2 x 19 um, outer 324 um | 9.25 | 3.15 | -2.243 | tank capacitance: Ct = -2.243 pF at ff -30 C is below 0.30 pF |
| 2.3 | 2 | 2 x 17.5 um, outer 326 um | 8.84 | 3.16 | -2.381 | tank capacitance: Ct = -2.381 pF at ff -30 C is below 0.30 pF |
| 2.4 | 2 | 2 x 15.5 um, outer 324 um | 8.21 | 3.30 | -2.505 | tank capacitance: Ct = -2.505 pF at ff -30 C is below 0.30 pF |
| 2.5 | 2 | 2 x 14 um, outer 324 um | 7.75 | 3.39 | -2.617 | tank capacitance: Ct = -2.617 pF at ff -30 C is below 0.30 pF |
| 2.6 | 2 | 2 x 12.5 um, outer 324 um | 7.16 | 3.51 | -2.720 | tank capacitance: Ct = -2.720 pF at ff -30 C is below 0.30 pF |
| 2.7 | 2 | 2 x 11 um, outer 324 um | 6.51 | 3.70 | -2.814 | tank capacitance: Ct = -2.814 pF at ff -30 C is below 0.30 pF |
| 2.8 | 2 | 3 x 9.5 um, outer 211 um | 6.22 | 3.68 | -2.902 | tank capacitance: Ct = -2.902 pF at ff -30 C is below 0.30 pF |
| 2.9 | 2 | 3 x 10 um, outer 219 um | 6.71 | 3.33 | -2.982 | tank capacitance: Ct = -2.982 pF at ff -30 C is below 0.30 pF |
| 3.0 | 2 | 3 x 10 um, outer 224 um | 6.78 | 3.13 | -3.055 | tank capacitance: Ct = -3.055 pF at ff -30 C is below 0.30 pF |
| 3.1 | 2 | 3 x 10.5 um, outer 232 um | 7.06 | 2.85 | -3.122 | tank capacitance: Ct = -3.122 pF at ff -30 C is below 0.30 pF |
| 3.2 | 2 | 3 x 11 um, outer 240 um | 7.32 | 2.63 | -3.185 | tank capacitance: Ct = -3.185 pF at ff -30 C is below 0.30 pF |
| 3.3 | 2 | 3 x 11.5 um, outer 248 um | 7.57 | 2.45 | -3.243 | tank capacitance: Ct = -3.243 pF at ff -30 C is below 0.30 pF |
| 1.5 | 3 | 2 x 20 um, outer 262 um | 8.47 | 5.37 | -2.924 | supply current: 5.37 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -2.924 pF at ff -30 C is below 0.30 pF |
| 1.6 | 3 | 2 x 21.5 um, outer 279 um | 9.13 | 4.54 | -3.249 | supply current: 4.54 mA at ss 100 C is above the budget of 4.50 mA; tank capacitance: Ct = -3.249 pF at ff -30 C is below 0.30 pF |
| 1.7 | 3 | 2 x 23 um, outer 296 um | 9.70 | 3.90 | -3.529 | tank capacitance: Ct = -3.529 pF at ff -30 C is below 0.30 pF |
| 1.8 | 3 | 2 x 24 um, outer 311 um | 10.15 | 3.49 | -3.771 | tank capacitance: Ct = -3.771 pF at ff -30 C is below 0.30 pF |
| 1.9 | 3 | 2 x 25 um, outer 325 um | 10.52 | 3.20 | -3.984 | tank capacitance: Ct = -3.984 pF at ff -30 C is below 0.30 pF |
| 2.0 | 3 | 2 x 23 um, outer 326 um | 10.17 | 3.15 | -4.175 | tank capacitance: Ct = -4.175 pF at ff -30 C is below 0.30 pF |
| 2.1 | 3 | 2 x 21 um, outer 325 um | 9.74 | 3.14 | -4.345 | tank capacitance: Ct = -4.345 pF at ff -30 C is below 0.30 pF |
| 2.2 | 3 | 2 x 19 um, outer 324 um | 9.25 | 3.15 | -4.498 | tank capacitance: Ct = -4.498 pF at ff -30 C is below 0.30 pF |
| 2.3 | 3 | 2 x 17.5 um, outer 326 um | 8.84 | 3.16 | -4.635 | tank capacitance: Ct = -4.635 pF at ff -30 C is below 0.30 pF |
| 2.4 | 3 | 2 x 15.5 um, outer 324 um | 8.21 | 3.24 | -4.760 | tank capacitance: Ct = -4.760 pF at ff -30 C is below 0.30 pF |
| 2.5 | 3 | 2 x 14 um, outer 324 um | 7.75 | 3.30 | -4.873 | tank capacitance: Ct = -4.873 pF at ff -30 C is below 0.30 pF |
| 2.6 | 3 | 2 x 12.5 um, outer 324 um | 7.16 | 3.42 | -4.976 | tank capacitance: Ct = -4.976 pF at ff -30 C is below 0.30 pF |
| 2.7 | 3 | 2 x 11 um, outer 324 um | 6.51 | 3.61 | -5.071 | tank capacitance: Ct = -5.071 pF at ff -30 C is below 0.30 pF |
| 2.8 | 3 | 3 x 9.5 um, outer 211 um | 6.22 | 3.59 | -5.160 | tank capacitance: Ct = -5.160 pF at ff -30 C is below 0.30 pF |
| 2.9 | 3 | 3 x 10 um, outer 219 um | 6.71 | 3.26 | -5.237 | tank capacitance: Ct = -5.237 pF at ff -30 C is below 0.30 pF |
| 3.0 | 3 | 3 x 10 um, outer 224 um | 6.78 | 3.14 | -5.309 | tank capacitance: Ct = -5.309 pF at ff -30 C is below 0.30 pF |
| 3.1 | 3 | 3 x 10.5 um, outer 232 um | 7.06 | 2.96 | -5.376 | tank capacitance: Ct = -5.376 pF at ff -30 C is below 0.30 pF |
| 3.2 | 3 | 3 x 11 um, outer 240 um | 7.32 | 2.81 | -5.438 | tank capacitance: Ct = -5.438 pF at ff -30 C is below 0.30 pF |
| 3.3 | 3 | 3 x 11.5 um, outer 248 um | 7.57 | 2.69 | -5.495 | tank capacitance: Ct = -5.495 pF at ff -30 C is below 0.30 pF |

## f_peak budget

The row holds f_peak within 1.75 to 2.05 GHz. The budget is the cap corners (every cmim moves by 10 %), the generators' added capacitance and the peak's shift with x, all in the hand model of the drawn filter below, and the spiral model's own error, which we allow 2 % for. The lossless network peaks at 1.9003 GHz with 204.0 MHz.

| corner | T (C) | trimmed, after layout (GHz) | trimmed, schematic (GHz) | present fixed bias, schematic (GHz) | x trimmed | x at fixed bias |
|---|---|---|---|---|---|---|
| tt | -30 | 1.8922 | 1.9194 | 1.9206 | 0.869 | 0.883 |
| tt | 22 | 1.9000 | 1.9278 | 1.9291 | 0.886 | 0.898 |
| tt | 100 | 1.9139 | 1.9428 | 1.9322 | 0.905 | 0.829 |
| ss | -30 | 1.8117 | 1.8357 | 1.8227 | 0.888 | 0.425 |
| ss | 22 | 1.8190 | 1.8436 | 1.8261 | 0.904 | 0.521 |
| ss | 100 | 1.8329 | 1.8584 | 1.8312 | 0.921 | 0.548 |
| ff | -30 | 1.9824 | 2.0133 | 2.0764 | 0.839 | 1.545 |
| ff | 22 | 1.9901 | 2.0216 | 2.0824 | 0.859 | 1.401 |
| ff | 100 | 2.0029 | 2.0353 | 2.0861 | 0.881 | 1.212 |

Trimmed and after layout the peak spans 1.8117 to 2.0029 GHz, which leaves 3.5 % below and 2.3 % above for the spiral model's error.

## The schematic at the present fixed bias

<!-- schematic table: begin -->
Runs: signoff sim signoff/bpf.toml BENCH --corner tt,ss,ff --at temp=-30,22,100 --samples 0 -j 2 --schematic for BENCH sp and op, and rneg with --at sweep=1, on 2026-12-23, at code 38.

| corner | T (C) | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | rejection 1.5 GHz (dB) | rejection 2.5 GHz (dB) | return loss f0 (dB) | Idd (mA) | Gloss (mS) | x |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 1.9030 | 135.6 | -0.37 | 32.5 | 30.6 | 10.8 | 1.45 | 3.996 | 0.946 |
| tt | 22 | 1.9100 | 125.7 | 0.40 | 33.4 | 31.4 | 9.9 | 2.02 | 4.621 | 0.981 |
| tt | 100 | 1.9130 | 124.8 | -0.45 | 32.8 | 30.8 | 11.2 | 2.83 | 5.530 | 0.923 |
| ss | -30 | 1.8170 | 183.0 | -7.77 | 21.2 | 24.1 | 4.5 | 0.66 | 4.643 | 0.397 |
| ss | 22 | 1.8200 | 178.3 | -7.44 | 21.5 | 24.6 | 4.2 | 1.12 | 5.412 | 0.525 |
| ss | 100 | 1.8240 | 179.4 | -7.94 | 21.2 | 24.4 | 4.1 | 1.86 | 6.533 | 0.583 |
| ff | -30 | 2.0100 | 14.1 | 19.49 | 56.9 | 48.8 | -3.2 | 2.54 | 3.297 | 1.746 |
| ff | 22 | 2.0140 | 21.1 | 16.26 | 53.8 | 45.4 | -2.8 | 3.16 | 3.772 | 1.639 |
| ff | 100 | 2.0170 | 7.5 | 24.87 | 62.5 | 54.2 | -0.7 | 3.98 | 4.458 | 1.421 |
<!-- schematic table: end -->
