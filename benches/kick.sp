* kick: a 10 ps current pulse into RF_IN of bpf at its trim code, ports in 50 ohm, a run to 30 ns
.include benches/trim.inc
* -1 searches the code, a study sets qt_code
.csparam trim_fixed = {qt_code}
.param kick_a = 1m
IKICK 0 rf_in pulse(0 {kick_a} 0 1p 1p 10p 1)
.options reltol=1e-4 abstol=1e-15 vntol=1e-9
.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* The pulse's charge is scaled so that the ring's envelope from 0.5 to 5 ns peaks at 1 mV at RF_OUT.
tran 1p 5n 0 5p
let out = abs(v(rf_out))
meas tran unscaled_v max out from=0.5n to=5n
let scaled = 1m * 1m / unscaled_v
alterparam kick_a = $&scaled
reset
tran 1p 30n 0 5p
wrdata kick.data v(rf_out)
.endc
.end
