* generator_gate_ac: two generators as designs/negres.yaml draws them (sg13_lv_nmos, W = 820 um, L = 130 nm),
* the first with its gate rppd (w = 20 um, l = 0.69 um) from node n1 to the gate, the second with its gate
* on node n2; ideal feedback caps of the cmim values (C1 3.38 pF node to source, C2 3.60 pF) and ideal
* 0.982 mA tails, tt 22 C. Prints Yin at both nodes at 1.9 and 3.5 GHz, the first device's operating point
* (cgb apart) and the rppd's resistance at 1 mA.
.temp 22
VDD vdd 0 1.2
VG1 n1 0 dc 1.2 ac 1
XRG n1 g1 0 rppd w=20u l=0.69u m=1 b=0
XM1 vdd g1 s1 0 sg13_lv_nmos w=820u l=0.13u ng=164 m=1
C11 n1 s1 3.38p
C21 s1 0 3.60p
ITAIL1 s1 0 0.982m
VG2 n2 0 dc 1.2 ac 1
XM2 vdd n2 s2 0 sg13_lv_nmos w=820u l=0.13u ng=164 m=1
C12 n2 s2 3.38p
C22 s2 0 3.60p
ITAIL2 s2 0 0.982m
XRM m 0 0 rppd w=20u l=0.69u m=1 b=0
IM 0 m 1m
.control
set num_threads=1
op
let gm = @n.xm1.nsg13_lv_nmos[gm]
let gmb = @n.xm1.nsg13_lv_nmos[gmb]
let gds = @n.xm1.nsg13_lv_nmos[gds]
let cgs = @n.xm1.nsg13_lv_nmos[cgs] + @n.xm1.nsg13_lv_nmos[cgsol]
let csb = @n.xm1.nsg13_lv_nmos[csb] + @n.xm1.nsg13_lv_nmos[cjs]
let cgd = @n.xm1.nsg13_lv_nmos[cgd] + @n.xm1.nsg13_lv_nmos[cgdol]
let cgb = @n.xm1.nsg13_lv_nmos[cgb]
let rg = v(m) / 1m
echo "gm = $&gm"
echo "gmb = $&gmb"
echo "gds = $&gds"
echo "cgs = $&cgs"
echo "csb = $&csb"
echo "cgd = $&cgd"
echo "cgb = $&cgb"
echo "rg = $&rg"

* one frequency per analysis: each echo reads the plot just made
ac lin 1 1.9e9 1.9e9
let y1 = -i(vg1)
let y2 = -i(vg2)
let g1 = real(y1)
let b1 = imag(y1)
let g2 = real(y2)
echo "gated_real_1g9 = $&g1"
echo "gated_imag_1g9 = $&b1"
echo "plain_real_1g9 = $&g2"
ac lin 1 3.5e9 3.5e9
let y1 = -i(vg1)
let y2 = -i(vg2)
let g1 = real(y1)
let b1 = imag(y1)
let g2 = real(y2)
echo "gated_real_3g5 = $&g1"
echo "gated_imag_3g5 = $&b1"
echo "plain_real_3g5 = $&g2"
.endc
.end
