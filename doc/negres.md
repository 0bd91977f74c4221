# negres: the loss-compensation generator pair

Cell `negres` holds the two negative-conductance generators of the filter (one per resonator, ports N1
and N2) and their shared bias. Ports: N1 N2 VDD VSS. Devices: sg13_lv_nmos, cap_cmim, rppd, ptap1 ring.
Schematic: build/negres/negres.spice, written by `tatra netlist negres designs/negres.yaml`; layout:
build/negres/negres.gds, written by `python -m tatra.layout.negres designs/negres.yaml`.

## Circuit and derivation

Modified common-source capacitive feedback (architecture section 3.3): NMOS M1 with its gate on the
resonator node, C1 gate to source, C2 source to VSS, drain at VDD, tail current from an NMOS mirror into
the source. Nodal analysis at the source (tatra.negres.derive, sympy), with C1' = C1 + Cgs (overlap
included), C2' = C2 + Csb (source junction included), G = gmb + gds + go (go: the tail's output
conductance), Cgd to AC ground, s = jw:

    Yin = s C1' (s C2' + G) / (s (C1' + C2') + gm + G) + s Cgd

    Gneg = Re(Yin) = w^2 C1' (C1' G - C2' gm) / (w^2 (C1' + C2')^2 + (gm + G)^2)

    Cadd = Im(Yin)/w

With G = Cgd = 0 these reduce to Gneg = -gm w^2 C1 C2 / (gm^2 + w^2 (C1 + C2)^2) and
Cadd = C1 C2/(C1 + C2) / (1 + (gm/(w (C1 + C2)))^2). |Gneg| peaks at gm = w (C1 + C2); the sizer keeps
gm = 0.4 w (C1' + C2') at tt 22 C, below the 0.5 margin of DR-5, and refuses a target it can reach only
beyond that margin. G costs compensation: at the sized point, gds, gmb and go lower |Gneg| by about a
fifth against the plain formula, which is why the sizer uses the exact form.

Check against ngspice (tests/test_derive.py): one generator of W = 200 um, L = 130 nm, C1 = C2 = 1.9 pF,
1.3 mA ideal tail, tt 27 C, .ac at 1.9 GHz. From the device's own operating point the derivation gives
Gneg = -3.185 mS and Cadd = 0.953 pF; ngspice gives -3.213 mS and 0.964 pF (0.9 % and 1.1 %; the test
holds them within 5 %). Before the overlap capacitances (cgsol, cgdol) and the source junction (cjs)
were added to the table, Cadd read 0.837 pF, 13 % low.

## Sizing

`tatra negres --gneg -3.1e-3 --f0 1.9e9` (first-cut target of issue 2: -3.1 mS per generator at tt 22 C,
at most 1.5 mA per generator), from the project's table data/sg13_lv_nmos_gmid.csv (bench
benches/nmos_gmid.sp through `signoff sim`, tt/ss/ff x -30/22/100 C). The design file
designs/negres.yaml holds the result and the sizer's predicted figures at every corner in its header.

| part | size |
|---|---|
| generators M1A, M1B | sg13_lv_nmos, W = 200 um (40 fingers of 5 um), L = 130 nm, 1.3 mA each |
| feedback caps C1, C2 | cap_cmim 34.74 um and 35.585 um square: 1.816 pF and 1.905 pF |
| tail mirror M2A, M2B | sg13_lv_nmos, W = 160 um (32 x 5 um), L = 1 um |
| reference M3, rppd | sg13_lv_nmos W = 20 um (4 x 5 um), L = 1 um; rppd w = 1 um, l = 18.45 um (4.84 kohm), Iref 155 uA |
| dummies | sg13_lv_nmos 2 x 5 um, L = 130 nm, one at each end of the row, every terminal on VSS |

Predicted by the sizer at tt 22 C: Gneg -3.13 mS, Cadd 0.94 pF, gm = 0.400 w (C1' + C2'), dGneg/dgm
-0.153; the header of designs/negres.yaml gives the nine corner and temperature points.

## Layout

tatra.layout.negres, from the kit's SG13_dev PCells (nmos, cmim, rppd, ptap1, via_stack); 168.8 x
111.8 um (signoff figure negres.area_um2 = 18873). One row in common centroid, each generator and each
tail in four quarters: D a b b a A B B A R B A A B b a a b D (A, B: generators; a, b: tails; R: the
reference; D: dummies). The right half mirrors the left with A and B swapped, so each device's gate
centroid sits at the row centre (tests/test_layout_negres.py, within 5 nm) and each generator has one
outer, one inner and two middle quarters. A closed ptap1 ring, four PCell bars whose corners overlap,
tied to VSS; the project's check `make check-rings` holds it closed in diffusion and Metal1.
C1 above and C2 below the ring; each source node S1, S2 is one TopMetal1 strap that is C2's top plate
at its foot and lands on C1's bottom plate through a Metal5 landing; VSS shields between the two
generators' nets.

Why the wiring is drawn so: seen at its port, a generator is a series negative resistance of about
-gm/(w^2 C1 C2) = -38 ohm at 1.9 GHz, and every ohm of wiring in its loop (source strap, C2's return to
VSS) adds directly against it. The first layout (row D A a B b R b B a A D, 0.3 to 0.5 um tracks) lost
16 % of |Gneg| after extraction (-2.743 and -2.627 mS against -3.259 mS on the schematic, tt 22 C) and
the two generators differed by 4.3 % (6.4 % at ss 100 C, over the cell's 5 % row). Scaling each net's
extracted resistors by 0.001 showed the source straps (3.4 and 2.8 ohm) and C2's return to VSS (2.2 and
3.3 ohm) as the cause. Redrawn, these are 0.29 and 0.05 ohm, equal for A and B: Gneg -3.296 and
-3.291 mS after extraction at tt 22 C, 0.15 % apart (the same runs as the table below).

## Over corners and temperature, after extraction

x = |Gneg| / Gloss against the plan's first-cut spiral loss,
Gloss = 3.1 mS x (rsh_tm2/0.011) x (1 + 0.0038 (T - 22)), with rsh_tm2 = 11, 14.5, 7.5 mohm/sq at tt, ss, ff.
Windows of x (architecture 3.2): 0.72 to 1.32 at -30 C, 0.77 to 1.26 at 22 C, 0.82 to 1.20 at 100 C.
The last two columns are the generator drawn and netlisted at twice its width at the same mirror
current (DR-6; `make nr2x`, then `-D build=build/nr2x`). Table written by `make negres-study`
(tatra.negres.study).

<!-- negres table: begin -->
Runs: signoff sim signoff/bpf.toml rneg --corner tt,ss,ff --at temp=-30,22,100 --samples 0 -j 8 (extracted negres), then the same with -D build=build/nr2x, on 2026-12-22.

| corner | T (C) | Gneg N1 (mS) | Gneg N2 (mS) | Cadd N1 (pF) | Idd (mA) | Gloss (mS) | x | window | x in window | x, 2 x W | 2 x W in window |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -30 | -3.434 | -3.429 | 1.066 | 2.748 | 2.49 | 1.38 | 0.72 to 1.32 | above | 1.69 | above |
| tt | 22 | -3.296 | -3.291 | 1.074 | 2.760 | 3.10 | 1.06 | 0.77 to 1.26 | in | 1.31 | above |
| tt | 100 | -3.037 | -3.032 | 1.089 | 2.763 | 4.02 | 0.76 | 0.82 to 1.20 | below | 0.93 | in |
| ss | -30 | -3.391 | -3.388 | 1.177 | 2.351 | 3.28 | 1.03 | 0.72 to 1.32 | in | 1.29 | in |
| ss | 22 | -3.233 | -3.229 | 1.184 | 2.372 | 4.09 | 0.79 | 0.77 to 1.26 | in | 0.99 | in |
| ss | 100 | -2.957 | -2.954 | 1.197 | 2.390 | 5.30 | 0.56 | 0.82 to 1.20 | below | 0.70 | below |
| ff | -30 | -3.561 | -3.553 | 0.941 | 3.219 | 1.70 | 2.10 | 0.72 to 1.32 | above | 2.50 | above |
| ff | 22 | -3.424 | -3.417 | 0.951 | 3.217 | 2.11 | 1.62 | 0.77 to 1.26 | above | 1.94 | above |
| ff | 100 | -3.164 | -3.158 | 0.971 | 3.197 | 2.74 | 1.15 | 0.82 to 1.20 | in | 1.38 | above |
<!-- negres table: end -->

What the table says, plainly:
- Gneg of the extracted cell is within 1.2 % of the schematic's at the two points compared (tt 22 C:
  -3.296 against -3.259 mS; ss 100 C: -2.957 against -2.949 mS, schematic from `signoff sim
  signoff/bpf.toml rneg --schematic`), and N1 and N2 lie 0.10 to 0.21 % apart at the nine points.
  Mismatch: in 30 samples at tt 22 C the two generators differ by at most 1.38 % (signoff row
  negres_match_mc, in the sign-off run below).
- The rppd-referenced mirror holds the current nearly flat over temperature, and Gneg falls about 12 %
  from -30 to 100 C (-3.43 to -3.04 mS at tt), while the spiral's loss rises 1.6 times. x leaves the
  windows at 5 of 9 points: above at tt -30 C (1.38), ff -30 C (2.10) and ff 22 C (1.62); below at
  tt 100 C (0.76) and ss 100 C (0.56). The ss corner takes the least current (res wcs raises the
  rppd) just where the metal is lossiest, and ff the most where it is least lossy: the bias moves
  against the loss. A bias that tracks the metal and the temperature, or the Q-trim of review 2's case
  2, is open under `brief:design:bias` and `brief:design:q_trim` in signoff/pending.
- Supply current: 2.76 mA at tt 22 C for the pair and its bias (plan budget 3 mA for the filter), 2.35
  to 3.22 mA over the corners (specification: at most 5 mA).
- The generator at twice its width (DR-6) raises |Gneg| by about 23 % (-4.06 against -3.30 mS at tt
  22 C) at the same current, and takes x from 1.06 to 1.31 at tt 22 C, just past the 1.26 ceiling of
  the window. Whether that fails the kick row depends on the filter's own margin; the faults
  nr_width_doubled and nr_width_doubled_mc wait for bpf and the kick bench.
- The added capacitance after extraction is 0.94 to 1.20 pF per node, about 0.11 pF above the
  schematic's (wiring of the S and N nets): the tank budget of DR-12 must carry it.

## Sign-off of the cell

`signoff run signoff/bpf.toml -j 6`, 2026-12-22, on this layout: drc, lvs and pex of negres pass (Magic's
extraction with parasitics "rc"; the kit's full KLayout deck; density and antenna rules are not run);
fault guard_ring_gap is caught ("guard ring open"); the cell's own rows are met:

| row | limit | worst | where |
|---|---|---|---|
| negres_gneg_n1 | -3.565 to -2.635 mS | -3.296 mS | tt 22 C |
| negres_gneg_n2 | -3.565 to -2.635 mS | -3.291 mS | tt 22 C |
| negres_match | at most 5 % | 0.203 % | ff -30 C (3 corners x 3 temperatures) |
| negres_match_mc | at most 5 % | 1.375 % | tt 22 C, sample 2 of 30 |

The verdict is SIGNOFF OPEN: the filter's rows wait for bpf and its benches (signoff/pending).

Time: Magic's extraction of negres (pex) took 20 s in that run and 33 s in a run of `.ci/run` from a
clean clone with an empty HOME and `-j 2`, whose whole CI took 2 min 41 s on this machine.
