* hand_kick: the hand model of tatra.synth.hand kicked at n1; element values come from values.inc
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
tran 5p 30n 0 5p
linearize v(n1) v(n2)

* half-cycle peaks of |v| between 5 and 30 ns
let last = length(time) - 1
let inner = last - 1
let edge = last - 2
let t = time[1,$&inner] * 1e9
let w = (t ge 5) * (t le 30)
let a1 = abs(v(n1))
let p1 = a1[1,$&inner]
let w1 = w * (p1 gt a1[0,$&edge]) * (p1 ge a1[2,$&last])
let a2 = abs(v(n2))
let p2 = a2[1,$&inner]
let w2 = w * (p2 gt a2[0,$&edge]) * (p2 ge a2[2,$&last])

* least-squares slope of ln(peak) against t, written with means
let y1 = ln(p1 + 1e-30)
let y2 = ln(p2 + 1e-30)
let decay_n1_per_ns = (mean(w1 * t) * mean(w1 * y1) - mean(w1 * t * y1) * mean(w1)) / (mean(w1 * t * t) * mean(w1) - mean(w1 * t) ^ 2)
let decay_n2_per_ns = (mean(w2 * t) * mean(w2 * y2) - mean(w2 * t * y2) * mean(w2)) / (mean(w2 * t * t) * mean(w2) - mean(w2 * t) ^ 2)
let peaks_n1 = mean(w1) * length(w1)
let peaks_n2 = mean(w2) * length(w2)
echo "decay_n1_per_ns = $&decay_n1_per_ns"
echo "decay_n2_per_ns = $&decay_n2_per_ns"
echo "peaks_n1 = $&peaks_n1"
echo "peaks_n2 = $&peaks_n2"
.endc
.end
