* hand_sp: S-parameters of the lossless hand model; element values come from values.inc
.include values.inc

* ports in z0
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 {zport}
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 {zport}
CE1 rf_in n1 {ce}
CE2 rf_out n2 {ce}
CP1 rf_in 0 {cp}
CP2 rf_out 0 {cp}

* resonators
C12 n1 n2 {c12}
CT1 n1 0 {ct}
CT2 n2 0 {ct}
L1 n1 0 {l}
L2 n2 0 {l}

.control
set num_threads=1
sp lin 12001 1.3g 2.5g

* meas crashes ngspice 45 on an sp plot, so the band edges are the outermost points within 3 dB of
* the peak on the 0.1 MHz grid (one passband assumed)
let f = real(frequency)
let s21_db = db(s_2_1)
let s21_peak_db = vecmax(s21_db)
let top = s21_db ge s21_peak_db
let inside = s21_db ge (s21_peak_db - 3)
let f_peak_ghz = vecmax(top * f) / 1e9
let f_low = vecmin(inside * f + (1 - inside) * 1e12)
let f_high = vecmax(inside * f)
let bw_mhz = (f_high - f_low) / 1e6
let f_low_ghz = f_low / 1e9
let f_high_ghz = f_high / 1e9
echo "s21_peak_db = $&s21_peak_db"
echo "f_peak_ghz = $&f_peak_ghz"
echo "bw_mhz = $&bw_mhz"
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
.endc
.end
