Design review findings and what covers them
============================================

This table has one row for every finding of the plan's design review (DR-1 to DR-25a) and one for each
of the four cases of our second review, which we checked on the hand model in studies/review2. Each
row gives the failing case with its numbers, how badly it would hurt someone using the filter, the fix
the plan took, and what in this project covers it today. We call a finding high when the filter would
oscillate or miss a binding row of the specification, medium when a check or a sign-off figure would be
wrong while the part itself is sound, and low when it costs only run time. A row that says "not built
yet" stays open under the signoff/pending row named with it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 7 26 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The kick figure measured the pulse, not the damping. The same filter at x = 1.0 read 0.03 % with
       a 10 ps pulse and 4.2 % with a 100 ps Gaussian, so the 1 % edge moved from x = 1.14 to 1.33.
     - high
     - A fixed 10 ps rectangle, the reference taken from the envelope maximum in 0.5 to 5 ns, growth
       reported, and a hand-model test that passes at x = 1.0 and fails at 1.35.
     - Bench kick (benches/kick.sp, tatra.measure.kick) scales its 10 ps pulse to a 1 mV envelope in
       0.5 to 5 ns and reads the residual from 19.5 ns to the end of 30 ns. tests/test_kick_residual.py
       holds it on the hand model: 0.02 to 0.04 % at x = 1.0 and 1.6 to 2.2 % at 1.35, and pulses of
       10 ps, 100 ps and 1 ns within a factor of 2 with series loss. With parallel loss the 1 ns pulse
       reads 2.0 to 2.4 times the 10 ps one, a listed miss. On the schematic the worst residual is
       0.031 % (ss 22 C) and 0.026 % over the mismatch samples (doc/bpf.md); the rows wait for the
       layout (``bpf:spec:stable``, ``bpf:spec:stable_mc``).
   * - DR-2
     - The window [0.75, 1.35] was wrong and a flat Gneg cannot hold x over temperature. The true
       windows run from [0.72, 1.32] at -30 C to [0.82, 1.20] at 100 C. At ss 100 C x = 0.71 and peak
       S21 is -3.4 dB, at ff -30 C x = 1.35 and the kick reads 1.6 %.
     - high
     - Windows per temperature, a bias whose Gneg rises about 1.6 times from -30 to 100 C and follows
       the corners, and a PVT study of x before bpf's layout.
     - The tracking bias of negres (doc/negres.md, Tracking bias): an rppd from VDD into two weak-inversion
       diodes stacked on the mirror diode, so that the tail current rises about 1.4 times from 22 to
       100 C at tt. ``make negres-study`` trims the extracted cell at 22 C and holds the code: x(T)/x(22 C)
       is 0.906 and 0.976 at tt, 1.022 and 0.882 at ff, 1.111 at ss 100 C, but 0.738 at ss -30 C, where
       the steeper slope of the ss corner takes too much current away (rows negres_tracking_low and
       _high, band 0.87 to 1.13; the ss -30 C point is on pending). Not built yet: ``brief:study:pvt``.
   * - DR-3
     - The corners never moved the spiral's loss. TopMetal2 spans 7.5 to 14.5 mohm/sq, and at 14.5 x
       falls from 0.9 to about 0.7, which puts IL over 3 dB.
     - high
     - The locked corners set rsh_tm2 and rsh_tm1 (ss lossiest, ff least) and the spiral model reads
       them.
     - models/inductor.spice and tatra.passives.spiral read rsh_tm2, rsh_tm1 and the temperature.
       tests/test_spiral.py holds Q at ss below Q at ff and Q at 100 C below Q at 22 C, and the Python
       model to ngspice .ac of the subcircuit. doc/bpf_sizing.md tabulates L and Q at the nine points
       (Q with the decap 6.81 at ss 100 C to 13.86 at ff -30 C).
   * - DR-4
     - f_peak leaves its limits at the cap extremes. The added capacitance is 42 fF, not 108 fF, at
       the probe's sizes. The peak reaches 2.03 to 2.12 GHz at ff/bcs and 1.737 to 1.743 GHz at ss/wcs.
     - high
     - The exact added capacitance at each corner's gm, a solver that centres the simulated peak, and
       an f_peak budget checked at wcs and bcs before layout.
     - tests/test_derive.py (42 fF at the probe sizes, Cadd within 5 % of ngspice .ac). ``tatra size``
       takes each generator's admittance at its corner's current on the schematic's network, centres the
       trimmed peak at tt 22 C with the wiring allowance, and writes the f_peak budget into
       doc/bpf_sizing.md: each corner at its own 22 C trim code spans 1.822 to 1.972 GHz after layout,
       leaving 4.1 % below and 3.8 % above. tests/test_solver.py holds the schematic's f_peak to the
       solver's within 1 % at tt 22 C (0.64 % apart at the trim code, ``make bpf-trim-study``).
   * - DR-5
     - Gneg(gm) is not monotonic. The probe sizes (216 fF, 6.4 mS) sit past the peak, where doubling W
       lowers \|Gneg\| from 0.63 to 0.56 mS and a bias that raises current with temperature lowers Gneg.
     - high
     - The sizer keeps gm at most 0.5 w (C1 + C2) and prints dGneg/dgm at every corner.
     - ``tatra negres`` refuses a = 0.501 and a design whose highest code is past the peak at any corner
       (tests/test_size.py), tests/test_derive.py (the slope changes sign at gm = w (C1 + C2)). Bench
       rneg sweeps every code at every corner and temperature, and the rows ``negres_rising`` and
       ``negres_rising_mc`` (carry codes in 30 samples) hold each step positive: the least step on the
       schematic is 0.65 % at tt -30 C (``signoff sim signoff/bpf.toml rneg --schematic --corner tt
       --samples 30``).
   * - DR-6
     - Doubling the generator's width may not fail the stability row. At a fixed mirror current it
       raised Gneg only 17 to 21 %, taking a centred design to x = 1.16 to 1.19 and a kick of 0.5 to
       0.75 %.
     - medium
     - x of the doubled generator printed at every corner, a second fault on spec:stable_mc, and a
       fault the honest design does not catch stays a listed miss.
     - ``make negres-study`` trims the doubled generator at 22 C as in production (doc/negres.md).
       With the re-sized core, which runs in moderate to weak inversion, twice the width gives less
       \|Gneg\| after extraction at the low codes (a loss of +4.87 mS at code 0, tt 22 C): with the
       tracking bias the trim takes code 118 at tt (x 0.51, 0.89, 1.03 at -30, 22, 100 C) and 56 at
       ff (0.72, 0.87, 0.79), and no code reaches the need at ss. The faults nr_width_doubled and
       nr_width_doubled_mc are built (tests/faults/nr_width_doubled.py) and run the trim search as in
       production: on the schematic the doubled pair trims to code 66 at tt and 23 at ff, and the kick
       reads at most 0.136 %, so neither row catches it; at ss no code reaches the target and the runs
       are voided, an error rather than a catch. Both are listed misses (``bpf:faults:nr_width_doubled``,
       ``bpf:faults:nr_width_doubled_mc``, doc/bpf.md).
   * - DR-7
     - A fallback extractor that annotates the schematic hides a real short. When Magic fails, a metal
       bridge across C12 matches in pex while the simulated netlist is not the layout.
     - high
     - Devices and nets always come from the layout (Magic, else the kit's KLayout extraction with our
       own R and C), the extractor is named, every fault builds with ``make bpf``, and a test forces
       the fallback and requires the bridge to show.
     - tatra.extract (doc/qres.md) takes devices and nets from the layout with Magic, on a copy whose
       spirals keep only their leads, and else from the kit's KLayout deck with own R and C, and names
       the extractor in the netlist's header. tests/test_extract.py forces the fallback and plants a
       TopMetal1 bridge between RF and N in a copy of qres's layout (tests/faults/qres_short.py): both
       extractors show the short. bpf's extraction and its bridge across C12 are not built yet:
       ``brief:extract:spiral_cells``, ``brief:fault:coupling_cap_bridged``.
   * - DR-8
     - tatra bench could print a pass over failed runs. With 2 of 90 kick runs failed, the worst of the
       other 88 passed, a 140 MHz bandwidth at -30 C hid behind "worst", and ``--temp -30,22,100``
       exited 2.
     - high
     - Values counted against corners x temperatures x samples, a missing one a FAIL with a non-zero
       exit, least and greatest printed, and literal command lines as tests.
     - tests/test_design.py (``--temp -30,22,100`` read as a value) and tests/test_size.py
       (``--gneg -3.1e-3``). The bench command is not built yet: ``brief:command:bench``.
   * - DR-9
     - One decap shared by both spirals couples the resonators. With 46.8 pF, k = 0.05 beside
       k12 = 0.0744, and the bandwidth grows from 207 to 326 MHz at x = 0.9.
     - high
     - Each spiral returns to its own local decap fed from VDD through about 1 kohm of rppd, and the
       benches feed VDD through 1 nH.
     - bpf's schematic returns each spiral to its own four 75 um cap_cmim (33.8 pF) fed through an
       rppd of about 1 kohm (tests/test_bpf_netlist.py), and benches sp, op and rneg feed VDD through
       1 nH. qres draws one resonator's return: the four decaps under the spiral's lead LB, the rppd
       beside them, and a ground stacked from Metal5 to TopMetal2. Extracted, the loaded Q is within
       1.5 % of the solver's network (doc/qres.md). bpf's layout is not built yet: ``brief:layout:bpf``.
   * - DR-10
     - One cmim unit size for every capacitor makes about 1,000 units. Magic takes 2 to 3 min per 256
       units, so each extraction of bpf would take 8 to 12 min.
     - low
     - Unit arrays only for C12, Ce and Ct, decaps and C1, C2 as a few cmim of at most 75 x 75 um, and
       Magic's time measured.
     - negres draws C1 and C2 as single cap_cmim of about 35 um, and its Magic extraction took 20 s in
       ``signoff run`` and 33 s under .ci/run (doc/negres.md). Ce, Cp, Ct and C12 are arrays of one
       8.835 um unit (15, 14, 5 and 3 units, each within 1 % of the design file), the decaps four
       75 um cmim per spiral. Magic's extraction of qres (38 cmim, two runs, resistance included) takes
       0.7 to 1.0 s and the fallback 3.8 to 5.0 s (doc/qres.md). bpf's layout is not built yet:
       ``brief:layout:bpf``.
   * - DR-11
     - The run counts were never given, P1dB alone needed 0.6 to 1.85 M steps (1.4 to 4.2 times all
       kicks), and the LNA rows never ran in CI.
     - medium
     - Counts fixed in advance, P1dB by bisection over at most 8 levels, seconds per run recorded, and
       CI running signoff/lna.toml once it exists.
     - Bench rneg runs 9 corner and temperature points and 30 mismatch samples (signoff/bpf.toml). Not
       built yet: ``brief:bench:p1db``, ``brief:cell:lna``.
   * - DR-12
     - The feedback caps eat the tank's capacitance. C1 = C2 = 2.5 pF adds 1.3 to 1.4 pF to a node
       whose budget at L = 3 nH is 2.3 pF, leaving Ct at 0.1 to 0.2 pF.
     - high
     - The solver trades L against C1 and C2 and keeps Ct above 0.3 pF at every corner.
     - ``tatra size`` scans L from 1.5 to 3.3 nH and one to three copies of the negres pair, and checks
       Ct against 0.3 pF at every point (tests/test_solver.py, a case just past the limit). The chosen
       design leaves 0.49 pF once the peak is centred (doc/bpf_sizing.md).
   * - DR-13
     - With RF_IN (the antenna port) open, resonator 1 moves to 2.17 GHz and the filter oscillates from
       x = 0.83 (series R) or 1.07 (parallel G), inside the 50 ohm window [0.77, 1.26].
     - high
     - A capacitive tap at each port, kick runs with each port open and shorted, and the ceiling on x
       taken from them too.
     - The port-state study on the hand model (tatra.synth.ports, tests/test_ports.py, its decay rate
       held to an ngspice kick in tests/test_hand.py) chose the tap at Qp = 1. Its worst window is
       0.164 wide in x, set by a shorted port with parallel-G loss at Qu 6 (doc/bpf_sizing.md). The
       transistor-level bench kick_ports kicks n1 with each port open (1 Gohm) and shorted (1 mohm)
       at every corner and temperature, and with RF_IN open in 30 mismatch samples (rows stable_rf_in,
       stable_rf_out, stable_rf_in_mc). On the schematic the slowest decay is 0.098 per ns, at ff -30 C
       with a port shorted (doc/bpf.md); the rows wait for the layout.
   * - DR-14
     - No fixed bias covers the metal corners. At 100 C Qu is 6.0 at ss and 9.8 at ff, so IL at ss
       needs x >= 0.85 while the same Gneg gives x = 1.37 at ff.
     - high
     - The Q-trim and the tracking bias both in the baseline, with static code pins QT on bpf's ports,
       symbol, LEF, model and datasheet, and the code held by the user.
     - negres has a 7-bit tail DAC on pins QT0..QT6, and bpf's schematic carries the pins. The range
       is derived in doc/negres.md from the 22 C needs at the three corners and both crossings, with an
       11.5 % margin and the tracking reference's spread: codes 6 to 103 by the sizer, each step at
       most 3 % of Gneg over the codes the needs span. After extraction the trim codes at 22 C are 44,
       117 and 8 (tt, ss, ff), and the step from code 0 to 1 grows past the 4 % row
       (``bpf:spec:negres_step``). The tracking bias is built (DR-19), and benches/trim.inc trims
       every bpf run (DR-15). Not built yet: the code pins on the views (``brief:view:*``).
   * - DR-15
     - Each bench could search its own trim code. Adjacent codes give x = 0.74 and 1.30, sp settles on
       1.30 and the kick on 0.74, so every row passes while the part fails one.
     - high
     - One procedure (the lowest code whose peak S21 at 22 C reaches S_trim) in one include file, the
       code found once per corner and sample and used at every temperature, and qt_code printed by
       every bench.
     - benches/trim.inc holds the one search, included by sp, op, kick and kick_ports: bisection over
       the code at 22 C on the run's own netlist and sample, then the row's temperature and port state
       at that code; a search that finds no code exits ngspice with status 3, which voids the run.
       tests/test_trim_bench.py holds the found code against the code below it, the search's
       temperature, and both refusals. Rows code_* record each bench's code, and
       tatra.checks.codes (run by make test, tests/test_codes.py) fails when one corner and sample used
       two codes. On the schematic tt, ss and ff trim at 39, 116 and 6, the samples at 39 to 41.
   * - DR-16
     - The kick was read at a beat null. A beat at k12 f0 = 150 MHz puts a null at 20 ns, where the
       bench reads 0.92 % while the ring reaches 1.18 % at 21.6 ns (series R).
     - high
     - Run to 30 ns and read the residual from 19.5 ns to the end.
     - Bench kick reads from 19.5 ns to the end of 30 ns. tests/test_kick_residual.py places a beat null
       at 20 ns on the hand model (the first-cut filter with C12 4.25 % larger, x = 1.3475): a window of
       19.5 to 20.5 ns reads under 1 % and the bench's window over it, as on two made-up modes.
   * - DR-17
     - Supply current and tank capacitance cannot both be met at ss 100 C. With Qu 6, IL needs
       Gneg >= 3.92 mS per generator, which costs 5.22 mA at C1 = C2 = 1.86 pF, and going wider or to
       larger caps leaves Ct at 0.13 to -0.11 pF.
     - high
     - A spiral aimed at Qu >= 12 at tt 22 C, and a solver that checks worst-point current,
       Ct >= 0.3 pF and the rising branch together and refuses with the budget named.
     - ``tatra size`` checks the three together and refuses with the budget named
       (tests/test_size_cli.py, tests/test_solver.py). Once the solver saw the schematic's resonator
       (DR-23) and the generator with its drain on negres's supply node (DR-22), the three no longer close
       on this spiral: a core sized at ss 100 C within 4.5 mA is 1080 um wide and leaves no L with
       Ct >= 0.3 pF, while the narrowest core that reaches the need within the specification's 5 mA
       (740 um, the design's) leaves Ct 0.388 pF and a at most 0.391 but draws 4.59 mA at the worst
       point on the solver's network and 4.81 mA on the schematic (ss 100 C at the ss trim code 116,
       ``make bpf-trim-study``). We keep the tank's room and list the supply: ``bpf:spec:supply_worst``,
       listed misses in tests/test_size.py and tests/test_size_cli.py. The spiral reaches only Qu 11.59
       alone and 10.52 with its decap: ``brief:budget:spiral_qu``.
   * - DR-18
     - The port-state rows, held to 1 % in 20 ns, fail at the trim point. With a tap of Qp = 1 and
       Qu = 9, RF_IN open at x = 0.9 leaves 3.5 % and RF_IN shorted fails even at x = 0.8 (2.9 %).
     - medium
     - The port-state figure is a decay rate of at least 0.05 per ns between 5 and 30 ns, and Qp is
       chosen against open and shorted ports at Qu 6 to 14.
     - tatra.synth.ports uses the decay-rate figure at Qu 6 to 14 with both loss models
       (tests/test_ports.py, rates just past 0.05 per ns). On our hand model at L = 3 nH and Qu = 9,
       RF_IN open at x = 0.9 decays at 0.180 per ns (2.7 % after 20 ns) and RF_IN shorted at x = 0.8
       at 0.182 per ns (tests/test_ports.py). Bench kick_ports reads decay_per_ns on the schematic
       (tatra.measure.kick, tests/test_kick_residual.py with rings either side of the limit, a growing
       ring and none): 0.098 per ns at worst (ff -30 C, a port shorted).
   * - DR-19
     - A tracking bias from the listed devices misses IL at ss 100 C. The rows need I(100 C)/I(22 C)
       of 1.67 to 3.69, PTAT through rppd gives 1.25, so x = 0.78 and IL is about 4.3 dB.
     - high
     - A bias of sg13_lv_nmos, cap_cmim and rppd only with a stronger slope and a supply check at
       1.08 V, or the rows stay unmet with the analysis.
     - Built from sg13_lv_nmos and rppd only: studies/tracking (``make tracking-study``) measures nine
       candidate references against the current ratios the filter's x windows allow. Every balanced one
       comes out at about absolute temperature's own slope, 1.09 to 1.17 at 100 C (the peaking
       source's dVgs / R gives 1.17), and 1.17 squared would give only 1.36 against the 1.34 ss needs at
       the edge, with no room at 1.08 V for a translinear loop that feeds the mirror diode without PMOS.
       The design takes two weak-inversion diodes on the mirror diode (1.42 at 100 C at tt on ngspice,
       tests/test_reference.py), whose slope and current move with the MOS corner and the supply:
       bench startup reads 0.59 to 0.80 of the current at 1.08 V and 1.22 to 1.52 at 1.32 V. Rows
       negres_tracking_low and _high, negres_supply_low and _high; the misses stand on pending.
   * - DR-20
     - \|Gneg\| does not roll off above the passband (2.91, 3.17 and 3.24 mS at 2, 3.5 and 5 GHz). With
       Qp = 1 and x = 0.8, a lossless 1 nH at RF_IN gives a mode at 3.44 GHz growing at 0.095 per ns.
     - high
     - Band-limit the generator (for example a small series gate rppd) and run the eight-phase port
       test with the transistor-level generator before Qp is chosen.
     - A gate rppd of 12.5 ohm (doc/negres.md, Band limit). The eight-phase study on bpf's schematic
       (studies/bandlimit/results.md) still finds growth with RF_IN on 4.19 nH (-0.029 per ns at 2.06 GHz)
       and 1.74 nH (-0.077 per ns at 2.52 GHz) and 0.046 per ns at 10.1 nH, with Rollett's mu below 1
       from 1.90 to 3.66 GHz; a stronger roll-off (0.5) made the open port fail. The decay measure has
       its tests (tests/test_measure_kick.py). Open: ``brief:design:band_limit``,
       ``bpf:spec:negres_rolloff``.
   * - DR-21
     - The port-state kick scaled its reference at a shorted node. With RF_OUT at 1 mohm, 1 mV at
       RF_OUT means about 84 V at n2.
     - medium
     - Scale and read at n1 and n2, labelled in the top cell.
     - Bench kick_ports injects at xdut.n1, scales the larger of the two nodes' first envelopes to 1 mV
       and fits each node's ring (doc/bpf.md). The labels in bpf's top cell come with its layout
       (``brief:layout:bpf``).
   * - DR-22
     - The generators' drains sat on the bond wire's 1 nH. On bpf's schematic at tt 22 C, code 38 gave
       125.7 MHz at +0.40 dB with the 1 nH bond and 167.6 MHz at -1.73 dB with 1 pH: the shared drain
       node coupled the resonators and fed the reference.
     - high
     - negres's own supply node VNR: four 75 um cmim decaps to VSS (33.8 pF, 2.5 ohm at f0, a fourth
       of the bond's 11.9 ohm) fed from VDD through two 20 x 0.5 um rppd bars (5 ohm, which damps the
       bond and the decaps to a Q of 1.1). The sizer sets both (``tatra negres``), and the drop across
       the bars (about 23 mV at the worst point) is fed back into the reference in the DC model.
     - ``make bpf-trim-study`` (doc/bpf_sizing.md): at tt 22 C at the trim code 39 the 1 nH bond gives
       198.1 MHz at -0.73 dB against 195.3 MHz at -0.69 dB with 1 pH, 1.4 % and 0.04 dB apart. The
       layout draws VNR, the decaps and the bars; drc, lvs and pex of negres pass and guard_ring_gap is
       still caught (``signoff run``). tests/test_design.py (the netlist), tests/test_layout_negres.py.
   * - DR-23
     - The solver's bandwidth was held only to an ideal copy of its network. At tt 22 C the lowest code
       reaching -1 dB gave 133.6 MHz, and no code met 150 MHz and 3 dB together: the spiral in series
       with its decaps has the ideal inductor's susceptance at f0 but a 26 % steeper slope.
     - high
     - tatra.synth.network builds the schematic's own network (the spiral's pi-model with its decaps
       and feed, the kit's cmim values, each generator as its small-signal model on VNR, the bond), and
       tatra.synth.schematic sets Qe and k12 against the resonator's slope parameter b = (w0/2) dB/dw,
       trims on the network and moves the synthesis bandwidth and Ct until the trimmed network has
       200 MHz with its peak on f0 after layout. b is 15 % above w0 Cr of the reference spiral.
     - tests/test_solver.py holds the network to ngspice on the schematic at tt 22 C at the solver's
       trim code and at code 0 (f_peak 1 %, bandwidth 5 %, peak S21 0.5 dB, supply 3 %). At those
       points ``make bpf-trim-study`` gives +0.64 % and +0.33 % in f_peak, +0.45 % and -0.43 % in
       bandwidth and +0.39 and +0.31 dB in peak S21: the generator model gives about 2 % more current
       and 2.4 % more \|Gneg\| than ngspice at the trim code, the largest error left. The schematic
       trims at code 39 with 198.1 MHz at -0.73 dB, at ss at 116 with 191.4 MHz and at ff at 6 with
       204.4 MHz (every corner's band within 185 to 240 MHz).
   * - DR-23a
     - The tracking band was to be checked at tt 22 C, where the spiral's Q is highest. The band's low
       edge at a -1 dB target gave -3.57 dB at ss 100 C on the reviewer's hand model.
     - high
     - tatra.synth.window takes each corner's insertion-loss floor at 100 C and decay ceiling at -30 C
       (the kick row's rate with both ports in 50 ohm, 0.05 per ns in every port state), narrows them
       by the tracking band (0.87 to 1.13) and by the DAC's own step there, maps the edges to peak S21
       at 22 C on the drawn network at that corner's cap model, and trims at the middle of what every
       corner leaves: -0.75 dB, from a span of -1.17 to -0.32 dB.
     - doc/bpf_sizing.md (the windows and the network at every corner at its own 22 C code).
       ``make bpf-trim-study``: at ss 100 C the schematic gives 191.9 MHz at -1.00 dB, at ff -30 C
       203.3 MHz at -0.21 dB; at tt the codes of the tracking band, 31 to 47, keep 196.3 to 200.5 MHz
       and -1.62 to +0.11 dB. The cap corners move the filter off f0, so the trim asks x = 1.00 at ss
       and 0.85 at ff (x at 1.9 GHz), which widens the DAC's span: 7 bits at the step limit leave code 0
       9.2 % under ff's need and the top code 9.6 % over ss's, where the margin asks 11.5 %
       (``brief:design:dac_reach``, a listed miss in tests/test_size.py). The worst point draws 4.81 mA
       at ss 100 C at its trim code on the schematic, over the 4.5 mA budget and within the
       specification's 5 mA (``bpf:spec:supply_worst``): no core on this spiral meets the budget and
       Ct >= 0.3 pF together (DR-17). Kicks and port states at these points are not built yet:
       ``brief:bench:kick``, ``brief:study:pvt``.
   * - DR-24
     - CI can't fit its minutes once every run searches its trim code and the kicks run on an extracted
       netlist: 330 searches at 34 s take 23.5 min on 8 cores, 1.8 M transient steps at 10 ms about
       66 min.
     - medium
     - Cheap searches (each code's operating point from the previous one, the peak from a few points
       round the last), the code searched once per corner and sample, one kick timed on the extracted
       qres before the post-layout rows land, counts set from that figure.
     - The search (benches/trim.inc) costs about 1.6 s of CPU per schematic run, nine .ac sweeps of 121
       points; signoff runs each point on its own, so the code is searched once per run rather than
       once per corner and sample. Seconds per run of each bench on the schematic are in doc/bpf.md.
       The kick timed on two extracted qres with the extracted negres (doc/qres.md, Times) costs
       0.08 to 0.14 s a step with KLU over the first 10 ns and 0.8 s with ngspice's default solver,
       against 0.0008 s with negres's schematic, and a whole 30 ns kick did not finish in 4711 s of CPU:
       the 13,000 wiring resistors of negres's "rc" extraction set the cost, and at the plan's counts
       bpf's post-layout sign-off would take more than 46 hours on 8 cores (3.6 with those resistors
       merged). The counts and the netlist's resistance must change before the post-layout rows land
       (``brief:layout:bpf``). CI took 17.1 min on 8 cores and projects to about 44 min on 2 (doc/bpf.md,
       Sign-off time). A schematic sp run takes under a second, so the 384 runs of ``make
       bpf-trim-study`` take 28 s on 8 cores.
   * - DR-25
     - ``tatra bench`` and ``tatra signoff`` read the checkout's decks and the 1.9 GHz rows, so they fail
       from an empty folder and hold a 2.4 GHz design to the 1.9 GHz limits.
     - medium
     - Decks, the inductor model and a configuration template as package data, the configuration
       written into build/, the design file's windows for other requests, tests from an empty folder and
       at 2.4 GHz.
     - Not built yet: ``brief:command:bench``, ``brief:command:signoff``. ``tatra size`` already reads its
       limits from the checkout (``brief:command:size_range``).
   * - DR-25a
     - The stated range admits requests with no x window: 1.6 GHz with 6 % leaves 4.1 % of a lossless
       Butterworth's envelope at 19.5 ns.
     - medium
     - The solver computes each request's window and refuses an empty one, naming the rows.
     - For the reference request the windows are computed and an empty one refuses, naming the corner
       and the row (tatra.synth.window, tests/test_window.py). The range test at the stated range's
       corners is not built yet: ``brief:command:size_range``.
   * - review 2, case 1
     - On the hand model, one open port (RF_IN or RF_OUT) brings the largest stable x down to 1.07
       (parallel G) or 0.83 (series R), from 1.63 with both ports in 50 ohm. At x = 1.1 the ring at
       2.17 GHz grows 1.4 to 34 times from 5 to 20 ns. A shorted RF_IN stays stable to 1.26 or 1.34.
     - high
     - As DR-13.
     - ``python3 studies/review2/run_review2.py`` (deck case1_port_open.sp). The tap chosen by
       ``tatra size`` raises the open-port ceiling to 1.03 (series R) and 1.12 (parallel G) at Qu 6,
       L = 1.88 nH (doc/bpf_sizing.md). On the transistor-level schematic RF_IN open decays at 0.20
       per ns at tt 22 C (bench kick_ports, doc/bpf.md).
   * - review 2, case 2
     - With skin effect Qu at 100 C is 6.02 at ss and 9.83 at ff. IL at ss needs Gneg of at least
       3.91 mS and the kick at ff allows at most 3.65 mS, a gap of 0.26 mS (1.02 mS with dc scaling).
     - high
     - As DR-14.
     - ``python3 studies/review2/run_review2.py`` (deck window_x.sp). The fix is not built yet:
       ``brief:design:q_trim``.
   * - review 2, case 3
     - At Qu = 9, x = 0.74 gives peak S21 of -3.30 dB with a kick of 0.004 %, and x = 1.30 gives
       +5.59 dB with 1.51 %. The window is 0.50 wide in x.
     - high
     - As DR-15.
     - ``python3 studies/review2/run_review2.py`` (deck window_x.sp). The fix is benches/trim.inc with
       the code check (DR-15).
   * - review 2, case 4
     - In the 220 MHz variant (beat 152 MHz) with series R the bench reads 0.92 % while the ring
       reaches 1.18 % at 21.6 ns. With parallel G the nulls fill and the window reads the true
       largest value. The under-read is 1.28 times, not 2.2.
     - high
     - As DR-16.
     - ``python3 studies/review2/run_review2.py`` (deck case4_beat.sp). The fix is bench kick's window
       (DR-16).
   * - sizing 1
     - With our spiral model no candidate meets the worst-point current budget. Within 0.4 mm2 the
       spiral reaches Qu 9.74 with its decap at tt 22 C, and the nearest candidate (L 2.1 nH, two negres
       pairs) needs 5.28 mA at ss 100 C for the -1 dB trim target, above the 4.5 mA budget and the
       specification's 5 mA.
     - high
     - None yet. ``tatra size`` refuses the request, and the reference design is the nearest candidate
       kept with --keep-best. The report's lever table gives 4.63 mA for a -2 dB target and 4.30 mA with
       eight decaps per spiral, the latter at a Ct room of 0.22 pF.
     - Met once negres was re-sized for the filter, missed again since the solver models the schematic
       (DR-17): the reference design is kept with --keep-best at 4.59 mA on the solver's network
       (``bpf:spec:supply_worst``). tests/test_size_cli.py keeps a refusal with a smaller area
       (--area 0.36). The spiral's Qu stays open: ``brief:budget:spiral_qu``.
   * - sizing 2
     - The narrowband synthesis at 200 MHz gives a lossless network 207.9 MHz wide (3.9 %), the same in
       hand.py, scikit-rf and ngspice.
     - medium
     - ``tatra size`` synthesises for the bandwidth that makes the trimmed schematic network 200 MHz wide
       (195.8 MHz for the reference design, against the slope parameter of DR-23).
     - tests/test_hand.py keeps the uncorrected case as a listed miss. tests/test_solver.py holds the
       solver's network to scikit-rf and ngspice within 2 %.
   * - sizing 3
     - With series-R loss the trimmed peak sits 1.7 % above the tank's frequency (1.933 GHz at tt 22 C
       for the reference design before the fix).
     - medium
     - The solver moves Ct until the trimmed peak at tt 22 C, wiring allowance included, lies on f0.
     - doc/bpf_sizing.md (f_peak budget). tests/test_solver.py holds the schematic's peak at the
       solver's trim code to the solver's within 1 % (0.64 % apart).
   * - negres 1
     - The drains see the supply lead. With VDD through 1 nH, \|Gneg\| at code 19 is 13 % above that
       with an ideal supply (-4.14 against -3.66 mS, tt 22 C, schematic); 10 pF of decap at the drains
       makes it 20 % lower, 34 pF leaves 3 %. The sizer, which takes the drains as AC ground, reads
       the schematic's Gneg about 9 % low, so the trim code at tt 22 C is 19, not the predicted 23
       (first cell); with the tracking bias and seven bits it is about 30 on the schematic against the
       sizer's 38.
     - medium
     - negres's own supply node (DR-22), and the sizer's generator model with its drain on that node,
       the one the solver's network holds.
     - As DR-22. The sizer and the solver now agree on the tt 22 C trim code (36); the schematic trims
       at 39, the generator model's 2 % in current (DR-23).
   * - negres 2
     - The roll-off figure read Gneg's magnitude, so a Gneg that has turned into a loss at 3.5 GHz
       (+1.9 mS) would read as a roll-off of 0.4 or more and a larger loss could fail the row.
     - medium
     - rolloff_3g5 is the share of f0's negative conductance left, 0 once Gneg is a loss.
     - tests/test_measure_rneg.py (a loss reads 0).
   * - negres 3
     - Bench rneg with alterparam and reset for every code took 1204 s per run on the extracted cell,
       because each reset expands the netlist again.
     - low
     - The code pins are altered in one session with KLU (116 s per extracted run on the first cell),
       and mismatch samples sweep only the codes at the binary carries, where a step can fall (15 codes
       with seven bits; row tracking 4).
     - benches/rneg.sp, tests/test_measure_rneg.py (the carry set read, a partial set refused).
   * - tracking 1
     - The stacked-diode reference's slope follows the MOS corner: with only 0.2 V left across its rppd
       at 22 C, the ss threshold (higher) steepens it and ff's flattens it. After extraction, at the
       code held from 22 C, x(T)/x(22 C) is 0.738 at ss -30 C, where x falls to about 0.67 and the
       filter's loss passes 3 dB, and 1.111 at ss 100 C; ff gives 0.882 at 100 C.
     - high
     - None within the listed devices at 1.08 V (studies/tracking/results.md): a balanced reference is
       no steeper than absolute temperature, and a steeper one needs an absolute voltage, VDD or a
       threshold count, whose price is supply or corner sensitivity. The band is kept, the miss listed.
     - Rows negres_tracking_low and _high on bench rneg (tests/test_measure_rneg.py: each edge, both
       orders, the trim code interpolated, no code reaching the need); ``bpf:spec:negres_tracking_low``.
   * - tracking 2
     - The same reference moves about 3.5 % per 1 % of supply (0.68 at 1.08 V and 1.37 at 1.32 V at tt,
       22 C), and its current at ss is about half of tt's, so the DAC needs a seventh bit, and at ss
       1.08 V the trim runs out of codes (ss needs code 117 of 127 at 1.2 V after extraction).
     - medium
     - The trim at test takes the part's own supply; a supply that drifts after the trim moves x.
       Rows negres_supply_low and _high (0.6 to 1.5) hold the DAC's reach; the ss misses are listed.
     - Bench startup (tests/test_measure_startup.py); ``bpf:spec:negres_supply_low``,
       ``bpf:spec:negres_supply_high``.
   * - tracking 3
     - The sizer read the mirror diode's Vgs from 5 um fingers while the DAC's units are 2 um; with
       0.2 V across the rppd, 14 mV put the predicted reference current 4.5 % high and the sized
       supply 4.8 % off the schematic.
     - medium
     - The table holds the diode in 2 um fingers too, and the sizer takes Vgs at the unit's own width
       (tatra.negres.reference.mirror_vgs): the equation now lands within 0.5 % of ngspice at tt 22 C.
     - tests/test_reference.py (current within 3 %, slopes within 4 % at tt, ss and ff),
       tests/test_size.py (sized supply against the schematic).
   * - tracking 4
     - With seven bits and the stack, the extracted cell takes about 2.7 s per code for the ac and 3 s
       more for each operating point (12,000 parasitic elements): rneg over every code with a 22 C pass
       would take about 63 min on 2 cores.
     - low
     - The supply's operating point is taken at codes 0, 64 and 127 only, sign-off's corner runs sweep
       the carries and every fourth code (41 codes; every step at a carry, where a step can fall), and
       ``make negres-study`` sweeps every code outside CI. With the bpf kicks a sign-off run takes about
       14 min on 8 cores (spec 570 s, faults 213 s in CI on 2026-12-23), inside the plan's 30 min, and
       projects to about 42 min on 2 (doc/bpf.md, Sign-off time).
     - benches/rneg.sp, tests/test_measure_rneg.py (the three code sets).
   * - study 1
     - ``make negres-study`` read its runs from folders named ``CORNER_temp_-30.0``, while signoff names them
       ``CORNER_temp_-30`` when the rows give the temperatures.
     - low
     - The reader takes either name.
     - tests/test_study.py (both folder names).
   * - study 2
     - The PVT table of doc/bpf.md took a row's bound of 0 for no bound (``low or -inf``), so the worst
       mismatch sample of the code rows (0 to 127) was the highest code, not the one nearest a bound.
     - low
     - One margin, the distance inside the nearer bound, picks the worst and sets the bold.
     - tests/test_pvt.py (each side of every limit, the worst sample in both orders, the code rows).
   * - study 3
     - bpf's misses were put down to its missing layout; with negres's extracted netlist ss can't be
       trimmed, insertion loss fails there and the supply fails at 100 C.
     - high
     - None yet; listed.
     - ``bpf:spec:insertion_loss``, ``bpf:spec:supply_current``.
   * - qres 1
     - qres's first ground was a 5 um Metal5 bar labelled VSS at its far end. After extraction it put
       several ohms in series with the spiral's return decaps and the port tap's Cp, and the loaded Q
       fell from 4.40 to 3.53 (-22 % against the network).
     - high
     - The ground is stacked from Metal5 to TopMetal2 and labelled in its middle, Cp sits on a bar of
       its own and Ct's plate joins the decaps' plate: extracted, the loaded Q is 4.46, -1.38 %
       against the network, and the wiring's remaining resistance costs 0.4 %.
     - Row qres_ql on bench zres, run on the extracted netlist by tatra.checks.extracted (doc/qres.md);
       ``bpf:spec:qres_ql``, since signoff does not simulate that netlist (qres 2).
   * - qres 2
     - signoff takes a cell's own extracted netlist only if it holds half of the capacitance of its own
       flat Magic run. On qres that run reads the spiral's TopMetal2 turns, inside the kit's NoRCX
       marker, as a wire joining LA and LB: 303 fF, of which about 160 fF sit on the turns, which the
       pi-model already holds. The project's netlist holds 143 fF, so pex fails and none of qres's
       rows is simulated.
     - medium
     - None in the project: counting the turns as wiring would count their capacitance twice. The item
       stays open as a 'tool:' row.
     - tests/test_extract.py holds both extractors' netlists to half of Magic's flat figure without
       the turns (142.5 fF); tatra.checks.extracted runs the rows (tests/test_checks_extracted.py);
       ``bpf:pex:qres``, ``bpf:spec:qres_f_res``, ``bpf:spec:qres_ql``.
   * - qres 3
     - The stand-in run wrote the corner's rsh_tm2 and rsh_tm1 before the model files only, and
       models/inductor.spice sets typical metal, which ngspice keeps as the last .param of the name:
       at ss and ff the spiral had typical metal, and the loaded Q read +4.7 % and -4.8 % against the
       network.
     - medium
     - The corner's parameters are given again after the model files, as signoff's own run deck does.
     - tests/test_measure_zres.py holds the network to ngspice on the schematic at ss and ff through
       tatra.checks.extracted (f_res within 1 %, QL within 1 %).

The same run turned up two side findings. With skin effect the spiral's R(100 C)/R(-30 C) at tt is
1.42 rather than the dc figure of 1.62, and the trim step must be finer than the narrowest window,
0.39 wide in x at Qu = 7.

Listed misses
-------------

Test cases that fail stay in the suite, marked as expected failures, so that CI shows them without
failing on them:

- tests/test_hand.py, ``test_lossless_bandwidth_within_2_percent_of_target`` (three sources): the plain
  narrowband synthesis lands 3.9 % wide (row sizing 2).
- tests/test_size.py, ``test_every_code_within_half``: the DAC spans the stack reference's spread over
  corners, so its top codes at tt and ff, which no 22 C need reaches, run past a = 0.5 (the rising
  branch holds there, and a is within 0.5 over every need's span).
- tests/test_size.py, ``test_dac_covers_every_22c_need_with_the_margin``: seven bits at the step limit
  span 5.2 times, and with the cap corners' x (DR-23a) the needs with their 11.5 % margin ask more, so
  code 0 lies 9.2 % under ff's need and the top code 9.6 % over ss's (``brief:design:dac_reach``).
- tests/test_size.py, ``test_reference_sizing_reaches_the_worst_need_within_the_budget`` and
  tests/test_size_cli.py, ``test_reference_request_meets_every_budget``: the core that leaves the tanks
  their room draws about 4.9 mA at the ss 100 C need and 4.59 mA at the ss trim code on the solver's
  network, over the plan's 4.5 mA (DR-17, ``bpf:spec:supply_worst``).
- tests/test_kick_residual.py, ``test_pulse_width_changes_the_residual_by_less_than_2`` (parallel loss at
  x = 1.0, 1.2 and 1.35): a 1 ns rectangle reads 2.05, 2.22 and 2.44 times the 10 ps residual, whose
  spectrum nears its first null at 1.9 GHz; with series loss the three pulses agree within 1.9 times.
- tests/test_derive.py, ``test_gate_resistor_derivation_matches_ngspice_above_the_passband``: with the
  gate rppd, the derivation gives Gneg -3.013 mS at 3.5 GHz against -2.683 mS from ngspice (+12.3 %),
  a roll-off of 0.729 against 0.660. The gate's capacitance to bulk (42 fF) sits behind Rg and is in
  neither the derivation nor the sizer's table; added to Cgd it brings both within 1.5 % (a separate
  test in the same file). At 1.9 GHz the two agree within 1.7 %.
