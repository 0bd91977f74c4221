# bpf on its schematic: trim, kicks and the PVT study

bpf is the 1.9 GHz second-order bandpass filter: two spirals with their tank capacitors, coupled at the
top by C12, each port tapped onto its resonator node by Cp and Ce, and the negres generator pair across
the two nodes n1 and n2 to cancel most of the spirals' loss. The pair's tail current is set by the
static code on QT0..QT6, and the tracking bias raises it with temperature so that a code trimmed at
22 C holds from -30 to 100 C. This note covers the schematic before any layout of the block: the trim
procedure that every bench runs, the kick benches, and the study of every row over corners,
temperatures, port states and mismatch.

The matched capacitors are drawn as arrays of one cmim unit of 8.835 x 8.835 um (Ce 15 units, Cp 14,
Ct 5 and C12 3), the unit that tatra.passives.mim picks so that each lies within 1 % of the design
file's value with the fewest units. Each resonator of the netlist is written from the same template
block as cell qres (doc/qres.md), and the study below ran on that netlist.

## The trim search

A part is trimmed once, at test, at 22 C and at the supply it will run from: the code is the lowest one
whose peak |S21| between 50 ohm ports reaches the trim target of -0.75 dB (`synthesis.s_trim_db` in
designs/bpf.yaml). The code is then fixed for every temperature. The rows hold only at the supply of the
trim: a supply 10 % below it after the trim fails the insertion-loss row at tt and ss, and one 10 % above
it leaves the filter with gain. Simulation follows the same rule. Every bpf bench includes
benches/trim.inc, which holds the filter's fixture (the supply through the 1 nH bond wire, a source
behind each port's termination, the code sources) and the search itself:

1. The ends first: code 127 must reach the target and code 0 must not. Either failing, the search prints
   `trim search failed: ...` with the peak it saw, and ngspice exits with status 3. signoff then voids the
   run, so every row of that run is "not measured", which fails it. The highest codes make the filter
   oscillate at ff (with negres's extracted netlist at 22 C), so this end check at code 127 is a step of
   the simulation only, and a tester's search must not set the top codes on a part.
2. A bisection between the ends, seven steps for seven bits. Each step sets the code with
   `alterparam`, runs `reset`, sets `option temp = 22` again (reset restores the deck's temperature) and
   sweeps .ac from 1.6 to 2.2 GHz in 5 MHz steps. S21 is 2 v(rf_out) with 1 V behind 50 ohm at RF_IN.
   A peak at either edge of the sweep is no figure, and the run is voided the same way.
3. The bench's own state: the found code, the deck's temperature and the row's port state, after one
   more `alterparam` and `reset`. The include prints `qt_code = N`.

signoff keeps a run's mismatch sample across `alterparam` and `reset`, so the search runs on the same
devices that the bench then measures. On the schematic the search costs about 1.6 s of a run (nine .ac
sweeps of 121 points). A study may skip it: each deck passes `qt_code` to the include, and a value of
0 or more fixes the code (`make bpf-trim-study` sweeps every code this way).

The code check, `python -m tatra.checks.codes`, reads the rows code_* of a run's spec/values.csv (one
row per bench, the code each run used) and fails when one corner and sample used two codes anywhere,
across benches, temperatures or port states. `make test` runs it after the sign-off run.

## Benches

| bench | stimulus | figures |
|---|---|---|
| sp | 1 V behind 50 ohm at RF_IN, 50 ohm at RF_OUT, .ac from 0.5 to 4 GHz and in 1 MHz steps from 1.4 to 2.6 GHz | f_peak_ghz, bw_mhz, s21_peak_db, rej_1g5_db, rej_2g5_db, rl_f0_db (tatra.measure.sparams) |
| op | both ports in 50 ohm | idd_ma, through the bond wire |
| kick | 10 ps current pulse into RF_IN, both ports in 50 ohm, 30 ns in steps of at most 5 ps | residual_pct, kick_ref_mv (tatra.measure.kick) |
| kick_ports | 10 ps current pulse into n1, one port open (1 Gohm) or shorted (1 mohm), the other in 50 ohm | decay_per_ns, the lesser of n1 and n2, and each node's own |

sp used to run ngspice's `sp` analysis on port sources. It now reads S21 and S11 from .ac on the same
fixture that the search uses, so that one procedure and one figure decide the code. The two agree:
tests/test_trim_bench.py runs both at a fixed code on the schematic.

Both kicks scale their pulse in two passes. A first run to 5 ns at 1 mA finds the ring's first envelope
(the largest deviation from the operating point from 0.5 to 5 ns, past the direct feed-through), and the
pulse is scaled so that this envelope is 1 mV, where the filter is linear. The full run follows at the
scaled charge. kick reads RF_OUT and reports the largest |v| from 19.5 ns to the end of the 30 ns run
as a share of that envelope. The window is longer than one beat period of the two coupled resonators
(about 7 ns), so a beat null near 20 ns can't hide a ring above 1 % (tests/test_kick_residual.py builds
such a null on the hand model). kick_ports reads n1 and n2, because at a shorted port v(RF_OUT) is about
1e-5 of v(n2), and fits the decay rate of each node's ring from 5 to 30 ns. The pulse reaches n1 inside
the cell because ngspice names the flattened node `xdut.n1`, which a top-level element may use.

## The study

`make bpf-pvt-study` runs the four benches on the schematic at every point of their rows (3 corners x
3 temperatures, the port states, 30 mismatch samples at tt) and at the crossings of
studies/crossings/negres.toml (ss, ff at 1.08 V, ss MOS with bcs passives, ff MOS with wcs passives, each
at -30, 22 and 100 C), then times each bench. The tables below are written by it.

<!-- begin: generated by python -m tatra.synth.pvt -->
Runs: signoff sim signoff/bpf.toml BENCH --schematic -j 6 for BENCH sp, op, kick and kick_ports, and the same on studies/crossings/negres.toml with --corner ss,ff_low,ss_bcs,ff_wcs --at temp=-30,22,100 --samples 0 (make bpf-pvt-study), on 2026-12-23, 6 cores.

### Corners, temperatures and port states

Both ports in 50 ohm unless a column names a port state; the decay columns are kick_ports' decay_per_ns, the slower of n1 and n2. **Bold** misses its row.

| corner | T (C) | code | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | rej. 1.5 GHz (dB) | rej. 2.5 GHz (dB) | Idd (mA) | kick (%) | RF_IN open (/ns) | RF_IN short (/ns) | RF_OUT open (/ns) | RF_OUT short (/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | 39 | 1.906 | 198.1 | -0.77 | 29.1 | 24.4 | 1.81 | 0.023 | 0.205 | 0.135 | 0.205 | 0.135 |
| tt | 22 | 39 | 1.914 | 198.1 | -0.73 | 29.4 | 24.3 | 2.46 | 0.019 | 0.200 | 0.149 | 0.200 | 0.149 |
| tt | 100 | 39 | 1.917 | 200.9 | -1.65 | 28.7 | 23.3 | 3.38 | 0.007 | 0.245 | 0.206 | 0.245 | 0.206 |
| ss | -30 | 116 | 1.833 | 194.3 | -1.71 | 24.0 | 25.4 | 1.88 | 0.015 | 0.244 | 0.186 | 0.244 | 0.183 |
| ss | 22 | 116 | 1.850 | 191.4 | -0.74 | 25.4 | 26.2 | 3.03 | 0.031 | 0.191 | 0.169 | 0.191 | 0.169 |
| ss | 100 | 116 | 1.862 | 191.9 | -1.00 | 25.6 | 25.8 | 4.81 | 0.022 | 0.200 | 0.209 | 0.201 | 0.209 |
| ff | -30 | 6 | 1.983 | 203.3 | -0.21 | 33.8 | 22.6 | 1.56 | 0.023 | 0.185 | 0.098 | 0.185 | 0.098 |
| ff | 22 | 6 | 1.986 | 204.4 | -0.61 | 33.5 | 22.1 | 1.91 | 0.015 | 0.204 | 0.124 | 0.204 | 0.124 |
| ff | 100 | 6 | 1.987 | 207.9 | -1.74 | 32.4 | 21.0 | 2.40 | 0.005 | 0.263 | 0.186 | 0.263 | 0.186 |

### Mismatch samples (tt)

| row | runs | least | greatest | worst at | limit | result |
|---|---|---|---|---|---|---|
| f_peak_mc | 30 | 1.913 | 1.915 | tt sample 2 | 1.75 to 2.05 | met |
| bandwidth_mc | 30 | 197.7 | 198.4 | tt sample 11 | 150 to 300 | met |
| insertion_loss_mc | 30 | -0.7399 | -0.6346 | tt sample 25 | -3 | met |
| stable_mc | 90 | 0.007228 | 0.02627 | tt temp=-30 sample 3 | 1 | met |
| stable_rf_in_mc | 30 | 0.1926 | 0.2025 | tt rf_in_ohm=1e+09 sample 4 | 0.05 | met |
| code_sp_mc | 30 | 39 | 41 | tt sample 6 | 0 to 127 | met |
| code_kick_mc | 90 | 39 | 41 | tt temp=-30 sample 6 | 0 to 127 | met |
| code_ports_mc | 30 | 39 | 41 | tt rf_in_ohm=1e+09 sample 6 | 0 to 127 | met |

### Crossings

Corners ss, ff_low, ss_bcs, ff_wcs (studies/crossings/negres.toml).

| corner | T (C) | code | f_peak (GHz) | bandwidth (MHz) | peak S21 (dB) | rej. 1.5 GHz (dB) | rej. 2.5 GHz (dB) | Idd (mA) | kick (%) | RF_IN open (/ns) | RF_IN short (/ns) | RF_OUT open (/ns) | RF_OUT short (/ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -30 | 116 | 1.833 | 194.3 | -1.71 | 24.0 | 25.4 | 1.88 | 0.015 | 0.244 | 0.186 | 0.244 | 0.183 |
| ss | 22 | 116 | 1.850 | 191.4 | -0.74 | 25.4 | 26.2 | 3.03 | 0.031 | 0.191 | 0.169 | 0.191 | 0.169 |
| ss | 100 | 116 | 1.862 | 191.9 | -1.00 | 25.6 | 25.8 | 4.81 | 0.022 | 0.200 | 0.209 | 0.201 | 0.209 |
| ff_low | -30 | 17 | 1.977 | 203.9 | -0.71 | 33.3 | 22.2 | 1.43 | 0.017 | 0.212 | 0.118 | 0.212 | 0.118 |
| ff_low | 22 | 17 | 1.984 | 204.2 | -0.64 | 33.5 | 22.1 | 1.90 | 0.015 | 0.206 | 0.125 | 0.206 | 0.125 |
| ff_low | 100 | 17 | 1.988 | 206.3 | -1.29 | 32.9 | 21.4 | 2.56 | 0.007 | 0.238 | 0.167 | 0.238 | 0.167 |
| ss_bcs | -30 | 38 | 1.980 | 208.7 | -1.73 | 32.3 | 20.9 | 0.95 | 0.005 | 0.272 | 0.164 | 0.272 | 0.164 |
| ss_bcs | 22 | 38 | 1.991 | 206.0 | -0.66 | 33.6 | 21.9 | 1.55 | 0.013 | 0.208 | 0.128 | 0.208 | 0.128 |
| ss_bcs | 100 | 38 | 2.004 | 205.3 | -0.20 | 34.2 | 22.1 | 2.48 | 0.016 | 0.179 | 0.124 | 0.179 | 0.124 |
| ff_wcs | -30 | 45 | 1.847 | 188.1 | 0.21 | 26.0 | 27.4 | 2.93 | 0.079 | 0.147 | 0.114 | 0.147 | 0.114 |
| ff_wcs | 22 | 45 | 1.848 | 189.9 | -0.65 | 25.4 | 26.5 | 3.61 | 0.036 | 0.186 | 0.165 | 0.186 | 0.165 |
| ff_wcs | 100 | 45 | 1.844 | 196.7 | -2.69 | 23.7 | 24.4 | 4.55 | 0.005 | 0.286 | 0.270 | 0.286 | 0.270 |

### Seconds per run

| bench | runs | CPU s per run | runs in one sign-off | of which faults | CPU min |
|---|---|---|---|---|---|
| sp | 39 | 1.75 | 39 | 0 | 1.1 |
| op | 9 | 1.43 | 9 | 0 | 0.2 |
| kick | 99 | 4.99 | 198 | 99 | 16.5 |
| kick_ports | 66 | 5.18 | 66 | 0 | 5.7 |

The bpf benches take 23.5 CPU minutes of one sign-off run with its two kick faults: 2.9 min on 8 cores and 11.8 min on 2.
<!-- end: generated by python -m tatra.synth.pvt -->

Every row is met on the schematic at every point, the crossings included. With negres's extracted netlist
in place of its schematic the ss corner can't be trimmed, and the filter fails insertion loss at ss and
the supply row at 100 C at ss and at ff MOS with wcs passives (signoff/pending). The closest calls on the
schematic are the supply at ss 100 C (4.81 mA at code 116, inside the specification's 5 mA but over the
plan's 4.5 mA budget, row supply_worst), peak S21 at ff MOS with wcs passives at 100 C (-2.69 dB against
-3 dB), and a shorted port at ff -30 C, whose ring decays at 0.098 per ns against 0.05. The kick's
residual is 0.08 % at most (ff MOS with wcs passives at -30 C), far inside 1 %, because the trim puts x at
0.83 to 1.00 (the solver's figures in designs/bpf.yaml), well below the kick's ceiling. Mismatch moves the
code by up to two steps (39 to 41 at tt) and hardly moves the figures, since every sample is trimmed to
the same peak S21.

The port-state columns of RF_IN and RF_OUT agree to the third digit: the filter is symmetric, and the
kick at n1 excites both resonators.

## Reactive terminations and Rollett's mu

The eight-phase test and Rollett's mu were run at tt 22 C by studies/bandlimit
(`PYTHONPATH=src .venv/bin/python studies/bandlimit/run_bandlimit.py`, on the present design files;
studies/bandlimit/results.md). That study finds its own code by the same rule on a 1 MHz sweep and lands
on 39, the code that trim.inc finds. With RF_OUT in 50 ohm and RF_IN on a lossless load of |Gamma| = 1
at 1.9 GHz, the rings decay as follows (the slower of n1 and n2):

| RF_IN | element | decay (/ns) |
|---|---|---|
| open, 0 deg | 1 Gohm | 0.199 |
| 45 deg | 10.111 nH | 0.125 |
| 90 deg | 4.188 nH | **0.023** |
| 135 deg | 1.735 nH | **-0.065** (grows, at 2.52 GHz) |
| short, 180 deg | 1 mohm | 0.149 |
| 225 deg | 4.045 pF | 0.179 |
| 270 deg | 1.675 pF | 0.216 |
| 315 deg | 0.694 pF | 0.246 |

Two inductive loads fail. A load near 1.7 nH resonates with the port tap above the passband, where the
generators' |Gneg| has not rolled off far enough, and that mode grows. Rollett's mu with both ports in
50 ohm is below 1 from 1.95 to 3.98 GHz, least -0.87 at 3.10 GHz, so the filter is not unconditionally
stable. Both stay on the pending list (brief:design:band_limit); a stronger roll-off of the generator
made the open port fail in that study, and the fix belongs to the generator's next sizing.

## The doubled generator

The faults nr_width_doubled and nr_width_doubled_mc double the generator's fingers in a copy's
designs/negres.yaml (tests/faults/nr_width_doubled.py) and rebuild with `make bpf`; the mirror and the
DAC stay as sized, so the doubled pair runs at the same tail current. The trim search then runs as on
the tester. The re-sized core runs in moderate to weak inversion, where twice the width gives less
|Gneg| at a given current (DR-5), so the search simply takes a higher code:

| corner | code (drawn) | code (doubled) | x at 22 C (drawn) | x at 22 C (doubled) | kick, worst (doubled) |
|---|---|---|---|---|---|
| tt | 39 | 66 | 0.93 | 1.03 | 0.115 % |
| ss | 116 | none (-2.29 dB at code 127) | 1.02 | 0.96 at code 127 | no run |
| ff | 6 | 23 | 0.87 | 0.95 | 0.136 % |

x is |Gneg| from bench rneg on the schematic (`signoff sim signoff/bpf.toml rneg --schematic --at
sweep=1`, with `-D build=build/nr2x` for the doubled pair) over the spiral's Gloss with its decap; the
codes and kicks from the fault nr_width_doubled of `signoff run signoff/bpf.toml` (2026-12-24, the
capacitors as unit arrays). In the 90 mismatch runs of its fault nr_width_doubled_mc the doubled pair
trims to codes 65 to 68 and reads 0.048 to 0.118 %. No kick fails, so neither fault is caught by its row. At ss the search
finds no code and the runs are voided; a tester would reject such a part, but signoff counts a run
without a value as an error, not as a catch. Both faults stay on the pending list as misses. The trim
range covers the corners' spread and is not narrowed to catch them.

## Sign-off time

The table of seconds per run above counts CPU seconds on the schematic, each run with its trim search:
one sign-off run holds 39 sp runs, 9 op, 99 kick and 66 kick_ports, and the two doubled-generator
faults run the kick 99 times more. These bpf benches take about 23.5 CPU minutes. CI on a clean clone
with an empty HOME (`.ci/run`, 8 cores, on 2026-12-24) took 17.1 min and 84.7 CPU minutes in all: pytest
3.7 min, the sign-off run's spec 555 s and faults 195 s, most of the rest bench rneg on the extracted
negres. On 2 cores that projects to about 44 min (pytest runs on one core, the rest splits over two),
inside the 60 minutes that CI may take, and the 8-core run is inside the plan's 40. No count has to
change for the schematic. On the extracted block it is another matter: the kick timed on two extracted
qres with the extracted negres (doc/qres.md, Times) puts bpf's post-layout sign-off at more than 46 hours
on 8 cores at the plan's counts, so the transient benches' netlist and the project's own counts must
change before the post-layout rows land.
