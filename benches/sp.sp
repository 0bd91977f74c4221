* sp: S-parameters of bpf at its trim code between 50 ohm ports, 0.5 to 4 GHz and in 1 MHz steps over the passband
.include benches/trim.inc
* -1 searches the code, a study sets qt_code
.csparam trim_fixed = {qt_code}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* With 1 V behind 50 ohm at RF_IN and 50 ohm at RF_OUT, S21 = 2 v(rf_out) and S11 = 2 v(rf_in) - 1.
* Both sweeps go to files in the run folder, where tatra.measure.sparams merges them and finds the figures.

* coarse sweep, 10 MHz steps
ac lin 351 0.5e9 4e9
let s21 = 2 * v(rf_out)
let s11 = 2 * v(rf_in) - 1
let s21_re = real(s21)
let s21_im = imag(s21)
let s11_re = real(s11)
let s11_im = imag(s11)
wrdata sp_coarse.data s21_re s21_im s11_re s11_im

* fine sweep, 1 MHz steps
ac lin 1201 1.4e9 2.6e9
let s21 = 2 * v(rf_out)
let s11 = 2 * v(rf_in) - 1
let s21_re = real(s21)
let s21_im = imag(s21)
let s11_re = real(s11)
let s11_im = imag(s11)
wrdata sp_fine.data s21_re s21_im s11_re s11_im

* S21 and S11 at 1.9 GHz
let s21db = db(s21)
let s11db = db(s11)
meas ac s21_f0_db find s21db at=1.9e9
meas ac s11_f0_db find s11db at=1.9e9
.endc
.end
