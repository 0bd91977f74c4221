# tatra-qtune

tatra-qtune sizes, lays out and signs off a Q-enhanced second-order LC bandpass filter for a 1.9 GHz
receiver front end on IHP SG13G2 (1.2 V CMOS): two top-C-coupled resonators whose spirals' loss is
compensated by negative-conductance generators, and the cascode LNA that follows it. It is for an RF lab
that needs an on-chip preselect filter between the antenna port and the LNA.

Built so far: the generator pair `negres` with its 7-bit Q-trim DAC, gate rppds, a tracking bias whose
current rises with temperature as the spirals' loss does, and its own supply node behind a damping rppd
and cmim decaps (sized for the filter, laid out with the kit's PCells, extracted and benched over the
code, temperature, supply and power-up), the spiral's stated pi-model, `tatra size` (the filter's solver,
which sizes and trims the filter on a network of the schematic's own elements, and its report) and the
filter's schematic `bpf` with the code pins QT0..QT6 and its benches sp, op, kick and kick_ports, each of
which first finds the part's trim code at 22 C by the one search of benches/trim.inc (doc/bpf.md), and
the cell `qres`, one resonator of the filter laid out on the project's cmim arrays, spiral placement and
router, and extracted by the project's own extraction of cells with spirals (doc/qres.md).
Everything not built yet, and every figure not met yet, stands in `signoff/pending`, which CI prints on
every run.

## What it needs

- The sign-off command `signoff` (installed on the machine). It judges what the project builds: DRC,
  LVS, extraction, the specification's rows over corners and mismatch, and the planted faults. **Only a
  run whose last line is SIGNOFF PASS is signed off**; SIGNOFF OPEN means that everything that failed is
  on the pending list.
- The IHP SG13G2 kit under `$PDK_ROOT` (ngspice models, KLayout PCells and decks, Magic), ngspice,
  KLayout, Magic, netgen and Python 3.11. The Makefile makes a venv (`.venv`) with the package from
  `python3` when that is 3.11, else from `python3.11`, and stops with a one-line message if it finds neither.

## The two commands

    make demo    # the main job on the reference design: build negres and bpf, then run signoff on them
    make test    # the tests: pytest, every netlist and layout rebuilt from source, then signoff run whole

Each sets itself up on a fresh machine (`.ci/run` also installs the system packages it uses).

## Other targets

    make negres          # build/negres/negres.{spice,gds} from designs/negres.yaml
    make qres            # build/qres/qres.{spice,gds,pex.spice}: one resonator, its layout and its extraction
    make bpf             # negres, qres and build/bpf/bpf.spice from designs/bpf.yaml
    make bpf-design      # re-size the filter: designs/bpf.yaml and doc/bpf_sizing.md (tatra size)
    make negres-design   # re-size the generator pair for the filter: designs/negres.yaml, doc/negres.md
    make bpf-study       # the schematic's table in doc/bpf_sizing.md at the sizer's fixed code (sp, op, rneg)
    make bpf-pvt-study   # every bpf row on the schematic over corners, temperatures, port states, mismatch and crossings (doc/bpf.md)
    make bpf-trim-study  # the schematic over every code at 22 C, each corner at its trim code (doc/bpf_sizing.md)
    make check-rings     # the project's ring-continuity check on the built layout
    make check-qres      # qres's rows on its own extracted netlist, which signoff does not simulate
    make nr2x            # the generator at twice its width (study DR-6), for -D build=build/nr2x
    make negres-study    # the corner table of doc/negres.md (rneg over the code, extracted)
    make crossings       # negres's tracking at the crossings, outside CI (studies/crossings/negres.toml)
    make tracking-study  # candidate tracking references against the filter's windows (studies/tracking)
    make pending         # the list of what is not met or not built yet
    tatra negres --filter designs/bpf.yaml -o designs/negres.yaml --force     # size the pair and its DAC
    tatra size --f0 1.9e9 --bw 200e6 --order 2 --topology top-c --z0 50      # size a filter: design.yaml, design.md

`tatra size` refuses a request that no candidate meets within the plan's budgets (status 2, one line
naming the budget). With `--keep-best` it writes the nearest candidate anyway, lists its misses in the
design file and the report, and exits with status 3. The reference design is such a candidate: it
misses the worst-point supply budget (signoff/pending), so `make bpf-design` passes `--keep-best`.

## Layout of the repository

| path | what |
|---|---|
| src/tatra | the package: design files, the filter's synthesis and solver, the spiral model, negres derivation and sizing, netlists, measures, layout, checks |
| models/ | the spiral's stated pi-model (subcircuit `inductor`), which signoff includes in every bench |
| designs/ | sized design files, each naming the command that wrote it |
| data/ | the sizer's sg13_lv_nmos table, made by bench nmos_gmid |
| benches/ | ngspice decks that signoff runs |
| signoff/ | the sign-off configuration, the locked limit files and the pending list |
| doc/ | the filter's sizing report (doc/bpf_sizing.md), its schematic study (doc/bpf.md), the generator pair (doc/negres.md), the resonator cell (doc/qres.md) and the review table with what covers each finding (doc/design_review.rst) |
| studies/ | studies run outside CI: the four cases of the second review (studies/review2), the generator's band limit at RF_IN's reactive loads (studies/bandlimit), candidate tracking references (studies/tracking) and the crossings' configuration (studies/crossings) and the timed kick on the extracted cells (studies/qres_kick) |
| tests/ | pytest, with self-written inputs in tests/cases and planted faults in tests/faults |
| build/ | everything the Makefile and signoff make (not in git) |
