* sp_ports: bpf's S-parameters from ngspice's sp analysis on port sources, at a fixed code, to hold bench sp's .ac to
VSUP vsup 0 {vdd}
.param lbond = 1n
LBOND vsup vdd {lbond}
VP1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
VP2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.param qt_code = 39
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
sp lin 351 0.5e9 4e9
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
wrdata sp_coarse.data s21_re s21_im s11_re s11_im
sp lin 1201 1.4e9 2.6e9
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
wrdata sp_fine.data s21_re s21_im s11_re s11_im
.endc
.end
