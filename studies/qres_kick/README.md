# Timing of one kick on qres and the extracted negres

## The deck

`kick.sp` puts one qres on each generator node of negres (N1 and N2), with the tail code fixed at 39,
VDD through the 1 nH bond wire, each RF port in 50 ohm and a 10 ps, 1 mA current pulse into N1. It runs
`tran 1p 30n 0 5p` on one thread with bench kick's tolerances, then prints the accepted time points and
ngspice's `rusage all`. There is no coupling cap between the two nodes: it times the cells, and it is not
bpf's kick bench.

`run.sh` builds a run folder under build/qres_kick/, named after the qres netlist, with signoff's header
for a tt 22 C run (the kit's .lib lines, seed, temperature, parameters and models/inductor.spice) and its
.spiceinit (one thread and the kit's OSDI models), links the two netlists in and times ngspice with
/usr/bin/time. It prints `cpu_s`, the point count, ngspice's own figures and `s_per_step`, the CPU
seconds over the accepted time points. From the project's root:

    studies/qres_kick/run.sh                               # schematic qres, build/extracted/negres.spice
    studies/qres_kick/run.sh build/qres/qres.pex.spice     # extracted qres

The extracted negres comes from `signoff extract signoff/bpf.toml negres` (about 47 s).

## Results

We ran it on the schematic qres and the extracted negres (parasitics "rc", 13,268 resistors) with
ngspice-45. The whole 30 ns did not finish: the full runs were stopped unfinished, the one with ngspice's
default solver after 6005 s of CPU and the one with KLU after 4711 s. The shorter runs below
are the same folder with the stop time of `tran` cut, and for KLU `.options klu` added.

| negres | solver | run | points | CPU s | s per point |
|---|---|---|---|---|---|
| schematic | default | 30 ns | 6024 | 4.56 | 0.0008 |
| extracted | default | 0.5 ns | 124 | 117.2 | 0.94 |
| extracted | KLU | 0.5 ns | 124 | 14.4 | 0.12 |
| extracted | KLU | 3 ns | 630 | 50.0 | 0.079 |
| extracted | KLU | 10 ns | 2116 | 268.7 | 0.127 |
| extracted | default | 30 ns | unfinished | over 6005 | |
| extracted | KLU | 30 ns | unfinished | over 4711 | |

The steps stay near the 5 ps cap, but the Newton iterations a point rise as the ring dies away (2.5 up
to 3 ns, 4.2 up to 10 ns), so the cost a point grows along the run, and the last 20 ns took more than
4400 s with KLU. The default solver spends most of its time factoring (86.6 of 98.3 s in the 0.5 ns run).
