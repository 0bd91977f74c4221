* kick_ports: a 10 ps current pulse into bpf's node n1 at its trim code, each port in its state, a run to 30 ns
.include benches/trim.inc
* -1 searches the code, a study sets qt_code
.csparam trim_fixed = {qt_code}
.param kick_a = 1m
* Node xdut.n1 is the flattened name of bpf's resonator node N1, so the pulse lands inside the cell.
IKICK 0 xdut.n1 pulse(0 {kick_a} 0 1p 1p 10p 1)
* the row's port state (trim.inc terminates both ports in 50 ohm while it searches)
.csparam state_in_ohm = {rf_in_ohm}
.csparam state_out_ohm = {rf_out_ohm}
.options reltol=1e-4 abstol=1e-15 vntol=1e-9
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
echo "port_in_ohm = $&state_in_ohm"
echo "port_out_ohm = $&state_out_ohm"

* The pulse's charge is scaled so that the larger ring from 0.5 to 5 ns, at n1 or n2, peaks at 1 mV.
tran 1p 5n 0 5p
let ring1 = abs(v(xdut.n1) - v(xdut.n1)[0])
let ring2 = abs(v(xdut.n2) - v(xdut.n2)[0])
meas tran unscaled1_v max ring1 from=0.5n to=5n
meas tran unscaled2_v max ring2 from=0.5n to=5n
let scaled = 1m * 1m / max(unscaled1_v, unscaled2_v)
alterparam kick_a = $&scaled
reset
tran 1p 30n 0 5p
wrdata kick_ports.data v(xdut.n1) v(xdut.n2)
.endc
.end
