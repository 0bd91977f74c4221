* nmos_point: one point of the sizer's table simulated apart from bench nmos_gmid: sg13_lv_nmos of
* 10 fingers of 5 um, L = 130 nm, gate and drain at 1.2 V, 400 uA (8 uA/um) forced out of the source.
.temp 22
VDD vdd 0 1.2
XG vdd vdd sg 0 sg13_lv_nmos w=50u l=0.13u ng=10 m=1
IG sg 0 400u
.control
set num_threads=1
op
let vs = v(sg)
let gm = @n.xg.nsg13_lv_nmos[gm]
let gds = @n.xg.nsg13_lv_nmos[gds]
echo "vs = $&vs"
echo "gm = $&gm"
echo "gds = $&gds"
.endc
.end
