* reference branch of negres alone: its current over temperature and supply
.include reference.spice
VDD vdd 0 1.2
.temp 22
.control
op
let i22 = -i(vdd)
echo "iref_22 = $&i22"
option temp = 100
op
let i100 = -i(vdd)
echo "iref_100 = $&i100"
option temp = -30
op
let im30 = -i(vdd)
echo "iref_m30 = $&im30"
option temp = 22
alter vdd dc = 1.08
op
let ilow = -i(vdd)
echo "iref_1v08 = $&ilow"
.endc
.end
