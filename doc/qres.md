# qres: one resonator of the filter, laid out and extracted

qres is one of bpf's two resonators as a cell of its own: the port tap (Cp from the port to VSS, Ce from
the port to the resonator node), the spiral, the tank capacitor Ct, and the spiral's local return (four
decaps from VR to VSS, fed from VDD through the rppd). It has no generator, no coupling capacitor and no
code pins. We built it before bpf's layout so that the generators of the block (cmim arrays, spiral
placement, the router) and the project's extraction of a cell with a spiral could be proven on a small
cell first.

| port | what |
|---|---|
| RF | the port; bpf's RF_IN or RF_OUT |
| N | the resonator node; bpf's n1 or n2, where the generator and C12 attach |
| VDD | the supply, feeding the spiral's return through the rppd |
| VSS | ground and substrate |

Schematic: build/qres/qres.spice, written by `tatra netlist qres designs/bpf.yaml` from the template block
(src/tatra/netlist/templates/resonator.j2) that also writes both of bpf's resonators, so the two can't
drift apart (tests/test_qres_netlist.py compares them line by line). Layout: build/qres/qres.gds, written
by `python -m tatra.layout.qres designs/bpf.yaml`. Extraction: build/qres/qres.pex.spice, written by
`python -m tatra.extract qres ...`. `make qres` makes all three.

## Capacitor units

The matched capacitors are arrays of one square cmim unit. tatra.passives.mim picks the unit that draws
Ce, Cp, Ct and C12 of the design file each within 1 % with the fewest units in bpf (a tie goes to the
smaller error, then the larger unit). For the reference design that is 8.835 x 8.835 um (118.5 fF):

| capacitor | design file (pF) | units | drawn (pF) | error |
|---|---|---|---|---|
| Ce | 1.761 | 15 | 1.777 | +0.91 % |
| Cp | 1.675 | 14 | 1.659 | -0.96 % |
| Ct | 0.588 | 5 | 0.592 | +0.72 % |
| C12 (bpf only) | 0.356 | 3 | 0.355 | -0.05 % |

The schematic is written with the units too, so that lvs compares unit for unit, and the solver's network
(tatra.synth.network) reads the drawn arrays. bpf's schematic moved a little with it: the PVT study in
doc/bpf.md was run again on the arrays and every row still holds.

## Layout

The spiral (the kit's inductor2 PCell, w 25 um, s 2.1 um, d 221.26 um, 2 turns) sits on top. Its keep-out
is the PCell's IND marker, 385.5 um square, and nothing but the spiral's own metal lies in it. The two
leads leave at the bottom edge on TopMetal1. N comes down from lead LA onto one TopMetal1 sheet over Ct
(5 units, nearest the spiral) and Ce (15 units, three rows of five). Below Ce, its Metal5 bottom plate
(RF) rises through a row of TopVia1 onto the top plate of Cp (14 units), which is the RF port. VR comes
down from lead LB onto the sheet over the four 75 um decaps, and the rppd stands to the right of them,
its upper end on the VR sheet and its lower end on the VDD pad. The bottom plates of Ct, Cp and the decaps
meet a VSS bus down the left side and a bar along the bottom, both stacked from Metal5 to TopMetal2,
with four ptap1 ties under the bar. Cp sits on a stacked bar of its own just under its plate, which runs
on into the decaps' plate, and Ct's plate joins the decaps' plate on its right. VSS is labelled in the
middle of the bottom bar.

The ground started as a 5 um bar on Metal5 alone, with the VSS label at its far end. After extraction
its resistance sat in series with the decaps and the port tap's ground, and the loaded Q fell from 4.40
(schematic) to 3.53. Stacked to TopMetal2 and labelled in the middle it read 4.385, and with Cp's own bar
and Ct joined to the decaps 4.461. The port tap's ground carries most of the RF current, so bpf's ground
will need the same care.

The generators used (src/tatra/layout):

| module | what it draws |
|---|---|
| mim_array | units at the pitch where their Metal5 plates abut, one TopMetal1 sheet over the top plates, each plate labelled with its net |
| spiral | the design's inductor2, its keep-out and its two leads; two spirals are placed one outer diameter apart |
| route | Manhattan straps between named pins, Metal1 to TopMetal2, with via stacks at a change of layer |

The router keeps every shape it drew or was told of, by net and metal, and every keep-out. It refuses a
strap or a stack pad that enters a keep-out or comes nearer to another net than the metal's spacing, or
is narrower than the metal's least width; tests/test_layout_route.py has a case for each refusal and
for each limit just met. The qres generator draws every strap through it, so a layout that would short
two nets or put metal into the spiral is never written. In qres we used no dummy units. The matching that
counts is between bpf's two resonators, which will be drawn as copies of one arrangement with the same
neighbours.

`signoff run signoff/bpf.toml --only drc,lvs` (2026-12-23): qres has no violation on the kit's KLayout
deck, and lvs matches 40 devices and 4 ports (signoff extracts a cell with an inductor with the kit's
KLayout deck). The cell is 216,610 um2, most of it the spiral's keep-out.

## Extraction

signoff's own Magic extraction can't read the spiral, so the project extracts qres itself
(src/tatra/extract). Devices and nets always come from the layout, and the schematic gives only the
subcircuit's name and port order. The netlist's header names the extractor that ran.

- Magic 8.3.629 runs first on a flat copy of the layout in which each inductor2 keeps only its two lead
  pins. Its turns are not wiring, since the pi-model of models/inductor.spice holds their capacitance and
  loss (the kit marks the same area NoRCX). A first run extracts devices, nets and coupling capacitance,
  and a second runs extresist for the wiring's resistance. The spiral is written as the kit's
  `inductor` with w, s, d and nr_r read from the PCell's own label.
- When Magic fails, the fallback takes devices and nets from the kit's KLayout LVS deck and adds the
  wiring capacitance of tatra.extract.rc: plate values from section 2.17 of the SG13G2 Process
  Specification, layer thicknesses from section 2.16 and a fringe term per edge. It writes no
  resistance.

On qres (2026-12-23, three runs each, one core):

| extractor | time per extraction | devices | wiring | loaded Q |
|---|---|---|---|---|
| Magic | 0.7 to 1.0 s (both runs) | 40 | 143 fF, 511 resistors | 4.461 |
| fallback | 3.8 to 5.0 s | 40 | 90 fF, no resistors | 4.473 |

Magic's resistance extraction of the 38 MIM units took well under a second, far from the 2 to 3 minutes
per 256 units that signoff's notes give for its own runs. tests/test_extract.py forces the fallback and
plants a TopMetal1 bridge between RF and N in a copy of the layout (tests/faults/qres_short.py, a
deliberate test bug). Both extractors then show RF and N as one net, and on the clean copy they keep
them apart. The fallback's plate figure is held to a hand calculation.

### signoff's pex of qres

signoff takes a project's netlist for a cell only if it holds at least half of the capacitance that its
own flat Magic run finds. On qres that run finds 303 fF, because Magic reads the spiral's TopMetal2 turns
as a net joining LA and LB and gives them their capacitance to the substrate. The same run on the layout
without the turns finds 142.5 fF. Our netlist holds 143 fF (Magic) or 90 fF (fallback), so signoff refuses
it with "not an extraction of this cell" and then simulates none of qres's rows. Counting the turns as
wiring would satisfy it but would count their capacitance twice, since the pi-model holds it. This stays open as a 'tool:' row
(`bpf:pex:qres`). Two checks stand in for it:

- tests/test_extract.py holds both of our netlists to half of Magic's flat figure on the layout without
  the turns (142.5 fF), and shows that the turns account for more than 100 fF of the 303 fF.
- `python -m tatra.checks.extracted signoff/bpf.toml zres build/qres/qres.pex.spice --rows
  qres_f_res,qres_ql` runs bench zres on our netlist at tt 22 C as signoff's run deck would, and holds
  the two rows to their limits (`make check-qres`, which `make test` runs).

## Bench zres and its rows

zres drives 1 A into N, terminates RF in 50 ohm and feeds VDD through the 1 nH bond wire. It reads the
resonance as the peak of |Z| at N and the loaded Q as that frequency over the -3 dB width. Alone,
without C12, the generator's capacitance and the other resonator, qres resonates near 3 GHz, so the
sweep runs from 1.5 to 4.5 GHz. The prediction is the solver's network of one resonator (the drawn
arrays, the spiral's pi-model, the return and the bond) at the run's corner, with the design file's
100 fF wiring allowance at N.

At tt 22 C (`python -m tatra.checks.extracted ...` on each netlist, 2026-12-23):

| netlist | f_res (GHz) | against the network | loaded Q | against the network |
|---|---|---|---|---|
| network, with the allowance | 2.885 | | 4.524 | |
| schematic | 2.972 | +3.01 % | 4.397 | -2.79 % |
| Magic extraction | 2.944 | +2.06 % | 4.461 | -1.38 % |
| fallback extraction | 2.953 | +2.37 % | 4.473 | -1.11 % |

From schematic to extraction the resonance moves by -0.92 % and the loaded Q by +1.45 %: the wiring adds
capacitance at N and at RF, and its resistance takes a little of that back. On the schematic the network
without the allowance and ngspice agree to 0.004 % and 0.22 %, so the schematic's +3.0 % and -2.8 % are
the allowance's 100 fF, which the schematic does not have.

### The rows

Two rows in signoff/bpf.toml hold the extracted qres to the network at tt 22 C: qres_f_res, the
resonance within -3 to +3.5 % of the network's, and qres_ql, the loaded Q within -1.5 to +10 %. Their
reasons in the configuration give what each share does to bpf at its trim: a resonance 3 % low is about
105 fF more at N, which takes ss's trim to about code 117 of 127 on the network, and a loaded Q 1.5 % low
is about 6.5 % more loss in the spiral, which takes it to code 126. Those figures come from the solver's
network of bpf, perturbed and trimmed again by scratch scripts that are not kept in the repository, and
not from ngspice, which trims ss some codes higher than the network. signoff doesn't simulate them
(above), and `python -m tatra.checks.extracted` stands in. On the extracted netlist it reads +2.06 % and
-1.38 %, so both rows are met there. The fallback's netlist reads +2.37 % and -1.11 %.

The layout's ground was what brought the loaded Q in. With the first 5 um Metal5 bar the extracted
qres read -22 %, with the ground stacked to TopMetal2 -3.05 %, and with the port tap on a bar of its own
and Ct's plate joined to the decaps' -1.38 %. What is left of the wiring's resistance costs 0.4 % of the
loaded Q (the same netlist with every VSS resistor at 1 mohm reads 4.479).

Over the corners and temperatures the extracted cell stays as close to the network at each point
(`python -m tatra.checks.extracted ... --corner C --temp T`, the stretch rows' figures):

| corner | T (C) | f_res (GHz) | against the network | loaded Q | against the network |
|---|---|---|---|---|---|
| tt | -30 | 2.942 | +2.07 % | 4.613 | -1.51 % |
| tt | 22 | 2.944 | +2.06 % | 4.461 | -1.38 % |
| tt | 100 | 2.947 | +2.05 % | 4.257 | -1.21 % |
| ss | -30 | 2.825 | +1.89 % | 4.514 | -1.32 % |
| ss | 22 | 2.827 | +1.88 % | 4.326 | -1.17 % |
| ss | 100 | 2.830 | +1.87 % | 4.079 | -0.99 % |
| ff | -30 | 3.076 | +2.28 % | 4.699 | -1.77 % |
| ff | 22 | 3.077 | +2.27 % | 4.586 | -1.67 % |
| ff | 100 | 3.079 | +2.26 % | 4.431 | -1.52 % |

qres holds no transistor, so its crossings (ss or ff MOS against the other passives, ff at 1.08 V) are
the passive corners of ss and ff above: the supply only biases the spiral's return through the rppd.
The stand-in gives the corner's parameters again after the model files, as signoff's run deck does:
models/inductor.spice sets typical metal, and ngspice keeps the last .param of a name. Without that
the stand-in read ss and ff with typical metal, and tests/test_measure_zres.py now holds the network to
ngspice on the schematic at ss and ff too.

The hand figures of tests/test_measure_zres.py hold the network to a hand calculation (the spiral's
inductance less the return decap's reactance against the capacitance at N; QL as w C over the tap's and
the substrate branch's conductance and the spiral's loss) within 1 % in f_res and 3 % in QL, and the
network to ngspice on the schematic without the allowance within 0.1 % and 1 % (they read 0.004 % and
0.22 % apart).

## Times

All times are CPU seconds on one core of this machine (2026-12-23), one ngspice thread.

| what | time |
|---|---|
| Magic's extraction of qres, both runs | 0.7 to 1.0 s |
| the fallback's extraction of qres | 3.8 to 5.0 s |
| bench zres on the extracted qres | 0.17 s of ngspice, about 1 s with the post script's prediction |

The kick is timed with studies/qres_kick: two extracted qres, one on each node of the extracted negres
(build/extracted/negres.spice from `signoff extract`, parasitics "rc", 13,268 resistors), code 39, VDD
through 1 nH, both RF ports in 50 ohm, a 10 ps current pulse into N1, `tran 1p 30n 0 5p`, bench kick's
tolerances.

| netlist | solver | run | steps | CPU s | s per step |
|---|---|---|---|---|---|
| schematic negres | default | 30 ns | 6030 | 4.74 | 0.0008 |
| extracted negres | default | 1 ns | 224 | 175.9 | 0.79 |
| extracted negres | KLU | 1 ns | 224 | 18.9 | 0.084 |
| extracted negres | KLU | 5 ns | 1047 | 82.2 | 0.079 |
| extracted negres | KLU | 10 ns | 2194 | 296.5 | 0.135 |
| extracted negres, resistors merged | default | 30 ns | 6105 | 155.7 | 0.026 |

The whole 30 ns with the extracted negres did not finish: with the schematic's qres (studies/qres_kick,
Results) the run with KLU was stopped after 4711 s of CPU and the one with the default solver after 6005 s,
so a 30 ns kick on the extracted negres costs more than 4711 s. The same run on the extracted qres with
KLU was stopped unfinished after 3637 s of CPU.

The extracted qres costs nothing next to negres: with the schematic's negres the whole 30 ns kick takes
under 5 s. The extracted negres makes every step a solve of a matrix with 373,000 non-zeros, and as the
ring dies away ngspice needs more Newton iterations a step (4.7 on average up to 10 ns, against 2 on the
schematic), so the cost a step grows along the run. The last row merges the nodes that negres's wiring
resistors join, a stand-in for an extraction with parasitics "c". One .ac sweep of 121 points, the unit of
the trim search, takes 8.3 s on the extracted negres with KLU, 81.5 s with ngspice's default solver and
14 s on the merged netlist.

### bpf's sign-off at these costs

One sign-off run of bpf holds sp 39, kick 99 and 99 more in the two doubled-generator faults, kick_ports
66, op 9, noise 9 and p1db 9 runs, each with a trim search of nine 121-point sweeps. A kick run is the
5 ns scaling pass and the 30 ns run; p1db is eight levels of 16 ns. At the KLU figures above, with the
30 ns kick at its lower bound of 4711 s and p1db's levels at the cost a step of the first 10 ns:

| bench | runs | CPU s a run, extracted negres with KLU | CPU s a run, resistors merged |
|---|---|---|---|
| sp | 39 | 182 | 307 |
| op | 9 | 76 | 127 |
| kick | 198 | more than 4868 | 309 |
| kick_ports | 66 | more than 4868 | 309 |
| noise | 9 | 92 | 155 |
| p1db | 9 | 3864 | 791 |
| all | | more than 369 CPU h, 46 h on 8 cores | 28.7 CPU h, 3.6 h on 8 cores |

CI has 40 planned minutes on 8 cores, 320 CPU minutes, of which the rest of CI takes about 66 today, so
bpf's benches may take about 250 CPU minutes (4.2 CPU hours). Neither column fits, and no change of counts
alone can make it fit: the specification's own rows fix sp at 39 runs, kick at 99 and op at 9, and those
alone take more than 136 CPU hours with the extracted negres and 12 with its resistors merged. Before bpf's
post-layout rows land, two things must change:

- The transient benches must run on a cheaper netlist of negres: its extraction with parasitics "c", or
  its wiring resistance reduced to the few ohms that matter at RF, which must then be measured against
  the full netlist at one point. The merged netlist is still about 30 times the schematic's cost a step,
  so this alone does not fit either; at 0.026 s a step the 99 locked kicks take 8.5 CPU hours.
- The counts that are the project's own must leave CI: the two doubled-generator faults (99 kicks) and
  the port-state rows (66 kicks) on the extracted block would run as a study outside CI, with the
  schematic's rows and faults staying in CI.

With both, the locked rows still need about 3 times less than the merged netlist costs. The kick's
length and step are the row's own definition (30 ns in steps of at most 5 ps), so what is left is the
netlist: a reduced extraction of negres for the block's benches, timed the same way, comes with bpf's
layout (`brief:layout:bpf`).
