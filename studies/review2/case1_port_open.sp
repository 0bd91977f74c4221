* case1_port_open: review 2, case 1. Stability of the hand model (bpf_hand) with a port open or
* shorted, for both loss models: constant parallel G (gpar = Gloss) and series R in the spiral
* (Q = w0 L / rser = 9 at 1.9 GHz). Gneg = x * Gloss, Gloss = 1/(Qu w0 L), in both models.
* Port states: 1 both ports in 50 ohm, 2 RF_IN open, 3 RF_IN shorted, 4 RF_OUT open.
* Kick: 10 ps rectangle of 1 mA into n1 (a shorted RF_IN would swallow a kick at the port).
* env is the largest sqrt(v(n1)^2 + v(n2)^2) in a 2 ns window; env_ratio_20_5 = env(19..21 ns) /
* env(4..6 ns). x_max_stable: largest x whose ring does not grow, found by bisection on
* env(45..55 ns) / env(15..25 ns).
.include bpf_hand.spice
* synthesis of architecture 3.2 (second-order Butterworth, g1 = g2 = sqrt(2))
.param f0=1.9e9 bw=200e6 lres=3n qu=9 z0=50
.param w0={6.283185307179586*f0} fbw={bw/f0} g1=1.414213562
.param qe={g1/fbw} k12={fbw/g1} cres={1/(w0*w0*lres)} ccouple={k12*cres}
.param rpe={qe*w0*lres} qs={sqrt(rpe/z0-1)} cport={1/(w0*qs*z0)}
.param cport_par={cport*qs*qs/(1+qs*qs)} ctank={cres-ccouple-cport_par}
.param gspiral={1/(qu*w0*lres)}
* study parameters
.param x=1.0 rs_on=0 rin=50 rout=50
.param gpar_s={(1-rs_on)*gspiral} rser_ohm={1u + rs_on*w0*lres/qu}
RIN rf_in 0 {rin}
ROUT rf_out 0 {rout}
IKICK 0 n1 pulse(0 1m 0 1p 1p 9p 1)
X1 rf_in rf_out n1 n2 bpf_hand l={lres} ct={ctank} c12={ccouple} ce={cport} gpar={gpar_s} rser={rser_ohm} gneg={x*gspiral}
.control
set num_threads=1
op
let ct_pf = @c.x1.ct1[capacitance] * 1e12
let c12_pf = @c.x1.c12[capacitance] * 1e12
let ce_pf = @c.x1.ce1[capacitance] * 1e12
let gloss_ms = @g.x1.gpar1[gain] * 1e3
echo "ct_pf = $&ct_pf"
echo "c12_pf = $&c12_pf"
echo "ce_pf = $&ce_pf"
echo "gloss_ms = $&gloss_ms"
foreach rson 0 1
  if $rson = 0
    set loss = g
  else
    set loss = rs
  end
  alterparam rs_on = $rson
  foreach state 1 2 3 4
    set rinv = 50
    set routv = 50
    set port = terminated
    if $state = 2
      set rinv = 1e12
      set port = rf_in_open
    end
    if $state = 3
      set rinv = 1e-6
      set port = rf_in_short
    end
    if $state = 4
      set routv = 1e12
      set port = rf_out_open
    end
    alterparam rin = $rinv
    alterparam rout = $routv
    foreach xv 0.8 0.9 1.0 1.1 1.2
      alterparam x = $xv
      reset
      tran 1p 21n 0 5p
      let venv = sqrt(v(n1)*v(n1) + v(n2)*v(n2))
      let vsum = v(n1) + v(n2)
      meas tran env5 max venv from=4n to=6n
      meas tran env20 max venv from=19n to=21n
      meas tran tfirst when vsum=0 rise=1 td=15n
      meas tran tlast when vsum=0 rise=11 td=15n
      let env_ratio_20_5 = env20 / env5
      let sigma_per_ns = ln(env_ratio_20_5) / 15
      let f_ring_ghz = 10 / (tlast - tfirst) / 1e9
      echo "env_ratio_20_5[$loss,$port,$xv] = $&env_ratio_20_5"
      echo "sigma_per_ns[$loss,$port,$xv] = $&sigma_per_ns"
      echo "f_ring_ghz[$loss,$port,$xv] = $&f_ring_ghz"
      destroy all
    end
    set lo = 0.3
    set hi = 2.1
    foreach step 1 2 3 4 5 6 7 8 9 10 11 12
      let xm = ($lo + $hi) / 2
      set xmid = "$&xm"
      alterparam x = $xmid
      reset
      tran 1p 55n 0 5p
      let venv = sqrt(v(n1)*v(n1) + v(n2)*v(n2))
      meas tran enva max venv from=15n to=25n
      meas tran envb max venv from=45n to=55n
      if envb > enva
        set hi = "$xmid"
      else
        set lo = "$xmid"
      end
      destroy all
    end
    echo "x_max_stable[$loss,$port] = $lo"
  end
end
.endc
.end
