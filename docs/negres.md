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

## Over corners and temperature, after extraction

x = |Gneg| / Gloss against the plan's first-cut spiral loss,
Gloss = 3.1 mS x (rsh_tm2/0.011) x (1 + 0.0038 (T - 22)), with rsh_tm2 = 11, 14.5, 7.5 mohm/sq at tt, ss, ff.
Windows of x (architecture 3.2): 0.72 to 1.32 at -30 C, 0.77 to 1.26 at 22 C, 0.82 to 1.20 at 100 C.
The last two columns are the generator drawn and netlisted at twice its width at the same mirror
current (DR-6; `make nr2x`, then `-D build=build/nr2x`). Table written by `make negres-study`
(tatra.negres.study).

<!-- negres table: begin -->
<!-- negres table: end -->
