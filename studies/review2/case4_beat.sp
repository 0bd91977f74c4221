* case4_beat: review 2, case 4. Does the kick bench read the ring at a beat null? Hand model
* (bpf_hand, Qu = 9 at 1.9 GHz) redesigned for 220 MHz (k12 = FBW/sqrt(g1 g2) = 0.082,
* Qe = g1/FBW = 12.2, Ce from Qe as in architecture 3.2), then every capacitor scaled by
* (1.9/1.83)^2 so the tanks sit at 1.83 GHz (caps toward wcs). Both loss models of case 1:
* g (constant parallel Gloss) and rs (series R in the spiral, w0 L / rser = 9 at 1.9 GHz).
* Part 1: x from 1.00 to 1.60, kick of architecture section 7 run to 30 ns; residual_pct reads
* 19.5..20.5 ns, late_max_pct the largest |v(RF_OUT)| in 19.5..30 ns, both over the largest in
* 0.5..5 ns (the circuit is linear, so this equals the bench's 1 mV scaling). x_design is the
* largest x whose residual_pct is at most 1 %. Part 2, at x_design: the port kick written to
* case4_kick_LOSS.dat for the envelope; then each mode alone, kicked at n1 and n2 with equal
* (even) and opposite (odd) pulses, its ring frequency and decay rate from the windows 4..6 ns
* and 19..21 ns of v(n1), its frequency from 10 periods after 13 ns.
.include bpf_hand.spice
.param f0=1.9e9 bw=220e6 f_tank=1.83e9 lres=3n qu=9 z0=50
.param w0={6.283185307179586*f0} fbw={bw/f0} g1=1.414213562
.param qe={g1/fbw} k12={fbw/g1} cres={1/(w0*w0*lres)} ccouple={k12*cres}
.param rpe={qe*w0*lres} qs={sqrt(rpe/z0-1)} cport={1/(w0*qs*z0)}
.param cport_par={cport*qs*qs/(1+qs*qs)} ctank={cres-ccouple-cport_par}
.param cscale={(f0/f_tank)*(f0/f_tank)}
.param gspiral={1/(qu*w0*lres)}
.param x=1.35 rs_on=0 ik_port=1m ik_mode=0 mode_sign=1
.param gpar_s={(1-rs_on)*gspiral} rser_ohm={1u + rs_on*w0*lres/qu}
VS src 0 dc 0 ac 1
RIN src rf_in {z0}
ROUT rf_out 0 {z0}
IKICK 0 rf_in pulse(0 {ik_port} 0 1p 1p 9p 1)
IMODE1 0 n1 pulse(0 {ik_mode} 0 1p 1p 9p 1)
IMODE2 0 n2 pulse(0 {mode_sign*ik_mode} 0 1p 1p 9p 1)
X1 rf_in rf_out n1 n2 bpf_hand l={lres} ct={ctank*cscale} c12={ccouple*cscale} ce={cport*cscale} gpar={gpar_s} rser={rser_ohm} gneg={x*gspiral}
.control
set num_threads=1
op
let ct_pf = @c.x1.ct1[capacitance] * 1e12
let c12_pf = @c.x1.c12[capacitance] * 1e12
let ce_pf = @c.x1.ce1[capacitance] * 1e12
echo "ct_pf = $&ct_pf"
echo "c12_pf = $&c12_pf"
echo "ce_pf = $&ce_pf"
foreach rson 0 1
  if $rson = 0
    set loss = g
  else
    set loss = rs
  end
  alterparam rs_on = $rson
  alterparam ik_port = 1m
  alterparam ik_mode = 0
  set xdesign = 0
  set i = 100
  while $i <= 160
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
    tran 1p 30n 0 5p
    let vout = abs(v(rf_out))
    meas tran first_max max vout from=0.5n to=5n
    meas tran max_20ns max vout from=19.5n to=20.5n
    meas tran max_late max vout from=19.5n to=30n
    meas tran t_late_max max_at vout from=19.5n to=30n
    let residual_pct = 100 * max_20ns / first_max
    let late_max_pct = 100 * max_late / first_max
    let t_late_max_ns = t_late_max * 1e9
    if residual_pct <= 1
      set xdesign = "$xs"
    end
    echo "s21_peak_db[$loss,$xs] = $s21v"
    echo "f_peak_ghz[$loss,$xs] = $fpv"
    echo "bw_mhz[$loss,$xs] = $bwv"
    echo "residual_pct[$loss,$xs] = $&residual_pct"
    echo "late_max_pct[$loss,$xs] = $&late_max_pct"
    echo "t_late_max_ns[$loss,$xs] = $&t_late_max_ns"
    destroy all
    let inext = $i + 1
    set i = "$&inext"
  end
  echo "x_design[$loss] = $xdesign"
  alterparam x = $xdesign
  reset
  tran 1p 30n 0 5p
  wrdata case4_kick_{$loss}.dat v(rf_out)
  destroy all
  alterparam ik_port = 0
  alterparam ik_mode = 1m
  foreach sign 1 -1
    set mode = even
    if $sign < 0
      set mode = odd
    end
    alterparam mode_sign = $sign
    reset
    tran 1p 21n 0 5p
    let vn1 = abs(v(n1))
    meas tran env5 max vn1 from=4n to=6n
    meas tran env20 max vn1 from=19n to=21n
    meas tran tfirst when v(n1)=0 rise=1 td=13n
    meas tran tlast when v(n1)=0 rise=11 td=13n
    let sigma_per_ns = -ln(env20 / env5) / 15
    let f_mode_ghz = 10 / (tlast - tfirst) / 1e9
    echo "sigma_per_ns[$loss,$mode] = $&sigma_per_ns"
    echo "f_mode_ghz[$loss,$mode] = $&f_mode_ghz"
    destroy all
  end
  alterparam mode_sign = 1
end
.endc
.end
