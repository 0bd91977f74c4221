* qres kick: two qres on negres's generator nodes at code 39, a 10 ps current pulse into N1, 30 ns
* run.sh writes header.spice (the kit's models as signoff includes them) and links the two netlists here.
.include header.spice
.include negres.spice
.include qres.spice

* supply through the bond wire
VSUP vsup 0 {vdd}
LBOND vsup vdd 1n

* tail code
.param trim_code = 39
VQT0 qt0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
VQT1 qt1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
VQT2 qt2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
VQT3 qt3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
VQT4 qt4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
VQT5 qt5 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
VQT6 qt6 0 {vdd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))}

* the generators and a resonator on each node, ports in 50 ohm
XNR n1 n2 vdd 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 negres
XQ1 rf1 n1 vdd 0 qres
XQ2 rf2 n2 vdd 0 qres
RRF1 rf1 0 50
RRF2 rf2 0 50

* the kick, and bench kick's tolerances
IKICK 0 n1 pulse(0 1m 0 1p 1p 10p 1)
.options reltol=1e-4 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
tran 1p 30n 0 5p
let points = length(time)
echo "points = $&points"
rusage all
.endc
.end
