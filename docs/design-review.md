# Design review table of tatra-qtune

Each finding of the plan's review (DR-1 to DR-12) with the test or run that covers it in this project,
or the signoff/pending row under which it stays open. "Open" means that the part it guards is not built.

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-1 | the kick figure measured the pulse, not the damping | the kick bench is not built; its definition (10 ps rectangle, envelope reference 0.5 to 5 ns, growth reported, hand-model test) stands in the pending row, with case 4 of the second review (read to 30 ns) | open: `brief:bench:kick`, `bpf:spec:stable`, `bpf:spec:stable_mc` |
| DR-2 | the window of x and a flat Gneg over temperature | docs/negres.md: x of the extracted negres at 3 corners x 3 temperatures against the windows; Gneg falls about 12 % from -30 to 100 C while the loss rises 1.6 times, so x leaves the windows | open: `brief:study:pvt`, `brief:design:bias` |
| DR-3 | the corners never moved the spiral's loss | the locked corners set rsh_tm2 and rsh_tm1; docs/negres.md takes Gloss from each corner's rsh_tm2; the spiral model that reads them is not built | open: `brief:model:spiral` |
| DR-4 | exact added capacitance; f_peak at the cap extremes | tests/test_derive.py (42 fF at the review's probe sizes; Cadd within 5 % of ngspice .ac); tatra negres prints Cadd at every corner; the f_peak budget belongs to the solver | partly: `brief:command:size` |
| DR-5 | Gneg(gm) is not monotonic | tatra.negres.size keeps gm = 0.4 w (C1' + C2') and refuses beyond 0.5; tests/test_size.py (a target 1 % past the most reachable refused, 1 % inside sized; a = 0.501 refused); tests/test_derive.py (slope changes sign at gm = w (C1 + C2)); dGneg/dgm at every corner in designs/negres.yaml | covered |
| DR-6 | doubling the generator's width may not fail the stability row | docs/negres.md: x with the generator at twice its width at every corner and temperature; the faults need the kick bench | open: `brief:fault:nr_width_doubled`, `brief:fault:nr_width_doubled_mc` |
| DR-7 | a fallback extractor that annotates the schematic hides shorts | negres has no spiral, so signoff's own Magic extraction serves it; the project's extraction comes with qres | open: `brief:cell:qres`, `brief:fault:coupling_cap_bridged` |
| DR-8 | tatra bench could pass over failed runs; `--temp -30,22,100` | tatra.design.numbers_joined reads '--temp -30,22,100' and '--gneg -3.1e-3' as values (tests/test_design.py, tests/test_size.py); the bench command is not built | open: `brief:command:bench` |
| DR-9 | a shared decap couples the resonators | bench rneg feeds VDD through 1 nH; the per-spiral decaps belong to bpf | open: `brief:cell:bpf` |
| DR-10 | one cmim unit size makes about 1,000 units | negres draws C1 and C2 as four single cap_cmim of about 35 um (MIM.g: at most 75 um); Magic's extraction of negres took 20 to 33 s (docs/negres.md) | covered for negres; open for bpf |
| DR-11 | run counts and P1dB time | bench rneg: 9 runs per corner-temperature sweep and 30 mismatch samples; the filter's benches are not built | open: `brief:bench:noise`, `brief:bench:p1db`, `bpf:spec:*` |
| DR-12 | the feedback caps eat the tank's capacitance | the sizer reports Cadd (0.93 to 0.95 pF predicted; docs/negres.md post-layout); the trade of L against C1, C2 belongs to the solver | open: `brief:command:size` |

## Second review of the plan (issue 4)

Four cases found by reading the plan. Each was run on the plan's hand model (two coupled lossy
resonators, ideal elements; studies/review2, `python3 studies/review2/run_review2.py`, decks
case1_port_open.sp, window_x.sp, case4_beat.sp); the numbers are from that run. The hand model
first reproduced the plan's figures (peak S21 -3.18 dB at x = 0.75, 0.00 dB at 1.0, +3.27 dB at 1.2)
and windows ([0.817, 1.203], [0.765, 1.261], [0.712, 1.319] at Qu = 7, 9, 11). Two loss models
bound the spiral: a constant parallel G, and a series R (loss falling as 1/f^2).

| case | held? | what the run showed | rule taken into the plan's open part |
|---|---|---|---|
| 1. an unplugged antenna makes the filter oscillate | holds | with RF_IN or RF_OUT open the largest stable x is 1.07 (parallel G) or 0.83 (series R), inside the window 0.77 to 1.26; at x = 1.1 the ring grows 1.4 to 34 times from 5 to 20 ns at 2.17 GHz; with both ports in 50 ohm the limit is 1.63; a shorted RF_IN stays stable to 1.26 or 1.34 | kick runs with each port open, shorted and fully reflecting, over corners and temperatures, and the ceiling of x taken from them: `brief:bench:kick_ports` |
| 2. no fixed bias covers the metal corners; the trim has no pins | holds | Qu at 100 C of 6.02 (ss) and 9.83 (ff) with skin effect and the corner moving resistivity; IL at ss needs Gneg of at least 3.91 mS, the kick at ff allows at most 3.65 mS: no single Gneg, a gap of 0.26 mS (1.02 mS with dc scaling) | Q-trim in the baseline with static code pins on bpf's ports, symbol, LEF and model: `brief:design:q_trim` |
| 3. each bench may search its own trim code | holds | at Qu = 9, x = 0.74 gives S21 -3.30 dB (IL fails) with kick 0.004 %; x = 1.30 gives +5.59 dB with kick 1.51 % (kick fails); the window is 0.50 wide in x | one trim procedure on one figure measured at 22 C, one code per corner and sample for every bench and temperature: `brief:study:trim_procedure` |
| 4. the kick read at a beat null | partly | in the 220 MHz variant at 1.83 GHz the beat is 152 MHz (third null near 19.5 ns); with series-R loss the bench reads 0.92 % while the ring reaches 1.18 % at 21.6 ns; with parallel-G loss the modes' damping differs (0.35 and 0.23 /ns), the nulls fill and the window reads the true largest value; the under-read is 1.28 times, not 2.2 | residual_pct as the largest |v(RF_OUT)| from 19.5 ns to the end of a run of at least 30 ns: `brief:bench:kick` |

Side findings of the same run: with skin effect, R(100 C)/R(-30 C) of the spiral at tt is 1.42, not
the plan's dc 1.62; and the trim step must be finer than the window, 0.39 wide in x at Qu = 7.
