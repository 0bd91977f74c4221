* hand_kick_wave: hand_kick.sp's circuit kicked at n1, its waveforms written to kick.data
.include values.inc

* ports
RIN rf_in 0 {rin}
ROUT rf_out 0 {rout}
CE1 rf_in n1 {ce}
CE2 rf_out n2 {ce}
CP1 rf_in 0 {cp}
CP2 rf_out 0 {cp}

* resonators
C12 n1 n2 {c12}
CT1 n1 0 {ct}
CT2 n2 0 {ct}
L1 n1 r1 {l}
RS1 r1 0 {rser}
L2 n2 r2 {l}
RS2 r2 0 {rser}
GPAR1 n1 0 n1 0 {gpar}
GPAR2 n2 0 n2 0 {gpar}
GNEG1 n1 0 n1 0 {-gneg}
GNEG2 n2 0 n2 0 {-gneg}

IKICK 0 n1 pulse(0 1m 0 1p 1p 10p 1)

* A well damped ring falls by e^-15 over the run, so vntol and abstol sit far below the default.
.options vntol=1e-15 abstol=1e-18 reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 5p 30n 0 5p
wrdata kick.data v(n1) v(n2)
let points = length(time)
echo "points = $&points"
.endc
.end
