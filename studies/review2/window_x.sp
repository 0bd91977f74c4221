* window_x: review 2, cases 2 and 3. The x window of the hand model (bpf_hand, constant parallel
* loss Gloss = 1/(Qu w0 L)) at several spiral Q: x from 0.60 to 1.45 in steps of 0.01, per point
* the .ac figures (peak S21, its frequency, -3 dB bandwidth; 1 MHz steps over 1.4 to 2.6 GHz)
* and the kick of architecture section 7 (both ports in 50 ohm, 10 ps rectangle into RF_IN,
* 5 ps steps to 21 ns). The circuit is linear, so residual_pct = 100 x largest |v(RF_OUT)| in
* 19.5..20.5 ns / largest in 0.5..5 ns, which is the bench's figure for a kick scaled to 1 mV.
* Qu list: 9 (tt 22 C), 7 and 11 (the plan's 100 C and -30 C), and the ss and ff values at 100 C
* of the README's hand calculation (dc scaling, skin depth with resistivity, skin depth with
* thickness, and the case's own 5.7 and 9.2).
.include bpf_hand.spice
* synthesis of architecture 3.2 (second-order Butterworth, g1 = g2 = sqrt(2)); the caps stay at
* their Qu = 9 values while Qu moves, as the spiral's metal does not move the capacitors
.param f0=1.9e9 bw=200e6 lres=3n qu=9 z0=50
.param w0={6.283185307179586*f0} fbw={bw/f0} g1=1.414213562
.param qe={g1/fbw} k12={fbw/g1} cres={1/(w0*w0*lres)} ccouple={k12*cres}
.param rpe={qe*w0*lres} qs={sqrt(rpe/z0-1)} cport={1/(w0*qs*z0)}
.param cport_par={cport*qs*qs/(1+qs*qs)} ctank={cres-ccouple-cport_par}
.param gspiral={1/(qu*w0*lres)}
.param x=1.0
VS src 0 dc 0 ac 1
RIN src rf_in {z0}
ROUT rf_out 0 {z0}
IKICK 0 rf_in pulse(0 1m 0 1p 1p 9p 1)
X1 rf_in rf_out n1 n2 bpf_hand l={lres} ct={ctank} c12={ccouple} ce={cport} gpar={gspiral} rser=1u gneg={x*gspiral}
.control
set num_threads=1
foreach quv 9.00 7.00 11.00 5.27 10.18 6.02 9.83 6.38 8.74 5.70 9.20
  alterparam qu = $quv
  set i = 60
  while $i <= 145
    let xv = $i / 100
    set xs = "$&xv"
    alterparam x = $xs
    reset
    ac lin 1201 1.4g 2.6g
    let s21db = db(2*v(rf_out))
    meas ac s21_peak_db max s21db
    meas ac f_peak max_at s21db
    let lev = s21_peak_db - 3
    meas ac f_lo when s21db = lev rise=1
    meas ac f_hi when s21db = lev fall=last
    let bw_mhz = (f_hi - f_lo) / 1e6
    let f_peak_ghz = f_peak / 1e9
    set s21v = "$&s21_peak_db"
    set fpv = "$&f_peak_ghz"
    set bwv = "$&bw_mhz"
    tran 1p 21n 0 5p
    let vout = abs(v(rf_out))
    meas tran first_max max vout from=0.5n to=5n
    meas tran max_10ns max vout from=9.5n to=10.5n
    meas tran max_20ns max vout from=19.5n to=20.5n
    let residual_pct = 100 * max_20ns / first_max
    let residual_10ns_pct = 100 * max_10ns / first_max
    echo "s21_peak_db[$quv,$xs] = $s21v"
    echo "f_peak_ghz[$quv,$xs] = $fpv"
    echo "bw_mhz[$quv,$xs] = $bwv"
    echo "residual_pct[$quv,$xs] = $&residual_pct"
    echo "residual_10ns_pct[$quv,$xs] = $&residual_10ns_pct"
    destroy all
    let inext = $i + 1
    set i = "$&inext"
  end
end
.endc
.end
