* bpf_hand: hand model of the second-order top-C coupled bandpass filter (architecture 3.1, 3.2),
* for the studies of review 2. Ideal elements, not a cell: two lossy resonators n1, n2, coupled by
* C12, each fed through a series Ce from its port. The spiral loss is either a parallel conductance
* gpar at each node (constant with frequency) or a series resistance rser in each inductor (its
* parallel equivalent falls as 1/f^2); the unused one is set to 0 S or 1 uohm. The generator at each
* node is an ideal negative conductance -gneg.
.subckt bpf_hand rf_in rf_out n1 n2 params: l=3n ct=1.65p c12=0.174p ce=0.571p gpar=3.1m rser=1u gneg=0
Ce1 rf_in n1 {ce}
Ce2 rf_out n2 {ce}
C12 n1 n2 {c12}
L1 n1 vr1 {l}
Rser1 vr1 0 {rser}
L2 n2 vr2 {l}
Rser2 vr2 0 {rser}
Ct1 n1 0 {ct}
Ct2 n2 0 {ct}
Gpar1 n1 0 n1 0 {gpar}
Gpar2 n2 0 n2 0 {gpar}
Gneg1 n1 0 n1 0 {-gneg}
Gneg2 n2 0 n2 0 {-gneg}
.ends
