* op: supply current of bpf, ports in 50 ohm
VSUP vsup 0 {vdd}
LBOND vsup vdd 1n
RIN rf_in 0 50
ROUT rf_out 0 50
XDUT rf_in rf_out vdd 0 bpf
.control
set num_threads=1
op
let idd = i(lbond) * 1e3
echo "idd_ma = $&idd"
.endc
.end
