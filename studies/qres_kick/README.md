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

RESULTS
