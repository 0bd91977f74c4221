* op: supply current of bpf, ports in 50 ohm
VSUP vsup 0 {vdd}
* bond wire to the supply
.param lbond = 1n
LBOND vsup vdd {lbond}
RIN rf_in 0 50
ROUT rf_out 0 50
* code pins at the sizer's tt 22 C trim code (designs/negres.yaml) until the trim search is built
.param qt_code = 36
VQT0 qt0 0 {vdd * (qt_code - 2 * floor(qt_code / 2))}
VQT1 qt1 0 {vdd * (floor(qt_code / 2) - 2 * floor(qt_code / 4))}
VQT2 qt2 0 {vdd * (floor(qt_code / 4) - 2 * floor(qt_code / 8))}
VQT3 qt3 0 {vdd * (floor(qt_code / 8) - 2 * floor(qt_code / 16))}
VQT4 qt4 0 {vdd * (floor(qt_code / 16) - 2 * floor(qt_code / 32))}
VQT5 qt5 0 {vdd * (floor(qt_code / 32) - 2 * floor(qt_code / 64))}
VQT6 qt6 0 {vdd * (floor(qt_code / 64) - 2 * floor(qt_code / 128))}
XDUT rf_in rf_out vdd 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 bpf
.control
set num_threads=1
op
let idd = i(lbond) * 1e3
echo "idd_ma = $&idd"
.endc
.end
