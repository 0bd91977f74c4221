* trim.inc: bpf with its supply, ports and code pins, and the trim search that every bpf bench runs first.
* The code is the lowest one whose peak |S21| at 22 C reaches the trim target, found by bisection over
* 0 to 127 on this run's own netlist and mismatch sample; the search then hands the bench the deck's
* own temperature and port state at that code. A study fixes the code with qt_code = N instead, which
* each bench passes on in .csparam trim_fixed, since signoff sets only a parameter that the deck names.

* supply through the bond wire
VSUP vsup 0 {vdd}
.param lbond = 1n
LBOND vsup vdd {lbond}

* ports: a source behind each termination, 50 ohm while searching, the bench's state after
.param rf_in_ohm = 50 rf_out_ohm = 50
.param searching = 1
.param r_in = {searching ? 50 : rf_in_ohm}
.param r_out = {searching ? 50 : rf_out_ohm}
VSIN sin 0 dc 0 ac 1
RSIN sin rf_in {r_in}
VSOUT sout 0 dc 0 ac 0
RSOUT sout rf_out {r_out}

* code pins
.param trim_code = 0
VQT0 qt0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
VQT1 qt1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
VQT2 qt2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
VQT3 qt3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
VQT4 qt4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
VQT5 qt5 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
VQT6 qt6 0 {vdd * (floor(trim_code / 64) - 2 * floor(trim_code / 128))}

XDUT rf_in rf_out vdd 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 bpf

* trim target (designs/bpf.yaml, synthesis.s_trim_db); the bench names the code, trim_fixed = {qt_code}
.param qt_code = -1
.csparam trim_target_db = -0.75

.control
set num_threads=1
let target = trim_target_db
let fixed = trim_fixed
set trim_fixed = "$&fixed"

* Each code's peak |S21| at 22 C: reset restores the deck's temperature, so 22 C is set after it. Vectors
* stay in the plot that made them, so the search keeps its state in variables.
if fixed < 0
  set trim_lo = 0
  set trim_hi = 127
  set trim_failed = 0
  foreach code 127 0
    alterparam trim_code = $code
    reset
    option temp = 22
    ac lin 121 1.6e9 2.2e9
    let s21db = db(2 * v(rf_out))
    let peak = vecmax(s21db)
    echo "trim code $code peak_db $&peak"
    if peak <= max(s21db[0], s21db[120])
      echo "trim search failed: the peak at code $code lies at the edge of 1.6 to 2.2 GHz"
      set trim_failed = 1
    end
    if $code > 0 & peak < target
      echo "trim search failed: the target $&target dB is out of reach, $&peak dB at the highest code"
      set trim_failed = 1
    end
    if $code = 0 & peak >= target
      echo "trim search failed: the target $&target dB is passed already at the lowest code, $&peak dB"
      set trim_failed = 1
    end
  end
  if $trim_failed > 0
    quit 3
  end

  while $trim_hi - $trim_lo > 1
    let mid = floor(($trim_hi + $trim_lo) / 2)
    set trim_mid = "$&mid"
    alterparam trim_code = $trim_mid
    reset
    option temp = 22
    ac lin 121 1.6e9 2.2e9
    let s21db = db(2 * v(rf_out))
    let peak = vecmax(s21db)
    echo "trim code $trim_mid peak_db $&peak"
    if peak <= max(s21db[0], s21db[120])
      echo "trim search failed: the peak at code $trim_mid lies at the edge of 1.6 to 2.2 GHz"
      quit 3
    end
    if peak >= target
      set trim_hi = "$trim_mid"
    else
      set trim_lo = "$trim_mid"
    end
  end
  set qt_code = "$trim_hi"
else
  set qt_code = "$trim_fixed"
end

* the bench's temperature and port state at the code
alterparam trim_code = $qt_code
alterparam searching = 0
reset
echo "qt_code = $qt_code"
.endc
