# Tracking references from sg13_lv_nmos and rppd

Written by `python3 studies/tracking/run_tracking.py` (runs in build/study/tracking); generated, do not edit.

## What the filter needs

The tail current at each corner's 22 C need, held by the code, must move with temperature so that x stays between the IL floor (peak S21 of -3 dB) and the decay ceiling (0.05 /ns with either port open or shorted) of the hand model at that corner's Qu. The ratios are I(T)/I(22 C) for the generator of designs/negres.yaml; 'ideal' keeps the compensated Q of the trim target.

| point | x at 22 C | -30 C: x window | ratio low / ideal / high | 100 C: x window | ratio low / ideal / high |
|---|---|---|---|---|---|
| tt | 0.886 | 0.675 to 1.149 | 0.539 / 0.722 / 1.027 | 0.756 to 1.082 | 1.248 / 1.643 / 2.119 |
| ss | 0.904 | 0.719 to 1.113 | 0.540 / 0.717 / 0.958 | 0.789 to 1.054 | 1.342 / 1.692 / 2.110 |
| ff | 0.859 | 0.607 to 1.183 | 0.530 / 0.708 / 1.085 | 0.702 to 1.127 | 1.155 / 1.488 / 2.153 |
| ss MOS, passives bcs | 0.859 | 0.607 to 1.183 | 0.522 / 0.726 / 1.105 | 0.702 to 1.127 | 1.237 / 1.559 / 2.236 |
| ff MOS, passives wcs | 0.904 | 0.719 to 1.113 | 0.559 / 0.722 / 0.961 | 0.789 to 1.054 | 1.348 / 1.650 / 2.096 |

## Candidates

Each candidate's branch current at 22 C and 1.2 V, and its ratios to that current over temperature and supply. A ratio outside the filter's range at a corner (the table above, main corners) is marked with an asterisk.

| candidate | corner | I at 22 C (uA) | -30 C | 100 C | 1.08 V | 1.32 V |
|---|---|---|---|---|---|---|
| plain rppd mirror (the first cell) | tt | 80.53 | 1.019 | 0.965 * | 0.849 | 1.154 |
|  | ss | 70.04 | 1.016 * | 0.970 * | 0.842 | 1.161 |
|  | ff | 92.85 | 1.023 | 0.960 * | 0.855 | 1.148 |
| peaking source, dVgs / R (a PTAT sink: its current leaves through the drain) | tt | 66.01 | 0.894 | 1.166 * | 0.939 | 1.058 |
|  | ss | 58.94 | 0.895 | 1.163 * | 0.937 | 1.059 |
|  | ff | 74.59 | 0.892 | 1.168 | 0.940 | 1.057 |
| peaking follower on the mirror diode (dVgs / R sourced into NB) | tt | 45.40 | 0.901 | 1.141 * | 0.878 | 1.112 |
|  | ss | 38.40 | 0.898 | 1.148 * | 0.858 | 1.127 |
|  | ff | 53.38 | 0.903 | 1.137 * | 0.891 | 1.101 |
| balanced shunt: two diodes at the mirror's density against the mirror and a weak-inversion diode | tt | 40.50 | 0.914 | 1.114 * | 0.808 | 1.194 |
|  | ss | 31.58 | 0.895 | 1.145 * | 0.779 | 1.225 |
|  | ff | 50.83 | 0.930 | 1.091 * | 0.829 | 1.172 |
| stack of one weak-inversion diode, L 130 nm | tt | 34.80 | 0.914 | 1.120 * | 0.772 | 1.239 |
|  | ss | 25.87 | 0.889 | 1.161 * | 0.732 | 1.285 |
|  | ff | 45.08 | 0.935 | 1.088 * | 0.800 | 1.208 |
| stack of two weak-inversion diodes, L 1 um | tt | 33.25 | 0.793 | 1.294 | 0.714 | 1.318 |
|  | ss | 21.12 | 0.701 | 1.446 | 0.649 | 1.412 |
|  | ff | 48.11 | 0.854 | 1.202 | 0.760 | 1.260 |
| stack of two weak-inversion diodes, L 500 nm | tt | 32.03 | 0.762 | 1.341 | 0.703 | 1.333 |
|  | ss | 19.41 | 0.655 | 1.528 | 0.628 | 1.444 |
|  | ff | 47.65 | 0.832 | 1.232 | 0.754 | 1.267 |
| stack of two weak-inversion diodes, L 300 nm (the design's length) | tt | 28.53 | 0.723 | 1.404 | 0.682 | 1.363 |
|  | ss | 16.19 | 0.595 | 1.647 | 0.594 | 1.502 |
|  | ff | 44.07 | 0.806 | 1.270 | 0.740 | 1.284 |
| stack of two weak-inversion diodes, L 130 nm | tt | 16.01 | 0.598 | 1.658 | 0.585 | 1.525 |
|  | ss | 6.64 | 0.407 * | 2.239 * | 0.454 | 1.842 |
|  | ff | 28.90 | 0.726 | 1.406 | 0.672 | 1.380 |
