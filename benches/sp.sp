* sp: S-parameters of bpf between 50 ohm ports, 0.5 to 4 GHz, and in 1 MHz steps over the passband
VSUP vsup 0 {vdd}
* bond wire to the supply
.param lbond = 1n
LBOND vsup vdd {lbond}
VP1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
VP2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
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
set wr_singlescale
set wr_vecnames
set numdgt=10

* Both sweeps go to files in the run folder, where tatra.measure.sparams merges them and finds the figures.

* coarse sweep, 10 MHz steps
sp lin 351 0.5e9 4e9
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
wrdata sp_coarse.data s21_re s21_im s11_re s11_im

* fine sweep, 1 MHz steps
sp lin 1201 1.4e9 2.6e9
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
wrdata sp_fine.data s21_re s21_im s11_re s11_im

* S21 and S11 at 1.9 GHz
let s21db = db(s_2_1)
let s11db = db(s_1_1)
meas sp s21_f0_db find s21db at=1.9e9
meas sp s11_f0_db find s11db at=1.9e9
.endc
.end
