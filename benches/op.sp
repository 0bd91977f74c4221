* op: supply current of bpf at its trim code, ports in 50 ohm
.include benches/trim.inc
* -1 searches the code, a study sets qt_code
.csparam trim_fixed = {qt_code}
.control
op
let idd = i(lbond) * 1e3
echo "idd_ma = $&idd"
.endc
.end
