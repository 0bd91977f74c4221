* generator_ac: one capacitive-feedback generator (sg13_lv_nmos, W = 200 um, L = 130 nm) with ideal
* feedback caps and an ideal tail, for holding tatra.negres.derive to ngspice .ac at 1.9 GHz, tt 27 C.
* Prints Yin at the gate and the device's operating point (gm, gmb, gds; cgs, cgd with overlap, csb with
* the source junction).
VDD vdd 0 1.2
VG g 0 dc 1.2 ac 1
XM1 vdd g s 0 sg13_lv_nmos w=200u l=0.13u ng=40 m=1
C1 g s 1.9p
C2 s 0 1.9p
ITAIL s 0 1.3m
.control
set num_threads=1
op
let gm = @n.xm1.nsg13_lv_nmos[gm]
let gmb = @n.xm1.nsg13_lv_nmos[gmb]
let gds = @n.xm1.nsg13_lv_nmos[gds]
let cgs = @n.xm1.nsg13_lv_nmos[cgs] + @n.xm1.nsg13_lv_nmos[cgsol]
let csb = @n.xm1.nsg13_lv_nmos[csb] + @n.xm1.nsg13_lv_nmos[cjs]
let cgd = @n.xm1.nsg13_lv_nmos[cgd] + @n.xm1.nsg13_lv_nmos[cgdol]
echo "gm = $&gm"
echo "gmb = $&gmb"
echo "gds = $&gds"
echo "cgs = $&cgs"
echo "csb = $&csb"
echo "cgd = $&cgd"
ac lin 1 1.9e9 1.9e9
let y = -i(vg)
let g = real(y)
let b = imag(y)
echo "yin_real = $&g"
echo "yin_imag = $&b"
.endc
.end
