* bpf_network_sp: S21 of the solver's lossless network (ideal L and C), values from values.inc
.include values.inc

VP1 rf_in 0 dc 0 ac 1 portnum 1 z0 {zport}
VP2 rf_out 0 dc 0 ac 0 portnum 2 z0 {zport}

* port taps
CP1 rf_in 0 {cp}
CE1 rf_in n1 {ce}
CP2 rf_out 0 {cp}
CE2 rf_out n2 {ce}

* resonators and coupling
L1 n1 0 {l}
CT1 n1 0 {ct}
L2 n2 0 {l}
CT2 n2 0 {ct}
C12 n1 n2 {c12}

.control
set num_threads=1
sp lin 12001 1.3e9 2.5e9

* peak and -3 dB edges on the 0.1 MHz grid by vector arithmetic, since meas fails on an sp plot in ngspice 45
let f = real(frequency)
let s21_db = db(s_2_1)
let s21_peak_db = vecmax(s21_db)
let f_peak_ghz = vecmax((s21_db ge s21_peak_db) * f) / 1e9
let inside = s21_db ge (s21_peak_db - 3)
let f_low_ghz = vecmin(inside * f + (1 - inside) * 1e12) / 1e9
let f_high_ghz = vecmax(inside * f) / 1e9
let bw_mhz = (f_high_ghz - f_low_ghz) * 1e3
echo "s21_peak_db = $&s21_peak_db"
echo "f_peak_ghz = $&f_peak_ghz"
echo "bw_mhz = $&bw_mhz"
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
.endc
.end
