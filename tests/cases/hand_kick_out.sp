* hand_kick_out: the hand model of tatra.synth.hand kicked at RF_IN, both ports in 50 ohm, v(rf_out) to kick.data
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

* a rectangular pulse of the given width and 1 pC
IKICK 0 rf_in pulse(0 {1p / width} 0 1p 1p {width} 1)

.options vntol=1e-15 abstol=1e-18 reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p 30n 0 5p
wrdata kick.data v(rf_out)
let points = length(time)
echo "points = $&points"
.endc
.end
