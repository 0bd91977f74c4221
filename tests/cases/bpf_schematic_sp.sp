* bpf_schematic_sp: S21 and supply current of the bpf schematic at tt, 22 C, ports in 50 ohm, the code pins
* at qt_code from code.inc beside this deck
.temp 22
.include inductor.spice
.include negres.spice
.include bpf.spice
.include code.inc

VSUP vsup 0 1.2
LBOND vsup vdd 1n
VP1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
VP2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
VQT0 qt0 0 {1.2 * (qt_code - 2 * floor(qt_code / 2))}
VQT1 qt1 0 {1.2 * (floor(qt_code / 2) - 2 * floor(qt_code / 4))}
VQT2 qt2 0 {1.2 * (floor(qt_code / 4) - 2 * floor(qt_code / 8))}
VQT3 qt3 0 {1.2 * (floor(qt_code / 8) - 2 * floor(qt_code / 16))}
VQT4 qt4 0 {1.2 * (floor(qt_code / 16) - 2 * floor(qt_code / 32))}
VQT5 qt5 0 {1.2 * (floor(qt_code / 32) - 2 * floor(qt_code / 64))}
VQT6 qt6 0 {1.2 * (floor(qt_code / 64) - 2 * floor(qt_code / 128))}
XDUT rf_in rf_out vdd 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 bpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

op
let idd = -i(vsup)
echo "idd = $&idd"

* 1 MHz steps over the passband, written for the test to find the peak
sp lin 1201 1.4e9 2.6e9
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
wrdata s21.data s21_re s21_im
let points = length(frequency)
echo "points = $&points"
.endc
.end
