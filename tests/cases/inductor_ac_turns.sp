* inductor_ac_turns: one and three turns at ff and -30 C, LB and SUB grounded, at 1.9 GHz
.include ../../models/inductor.spice
.param rsh_tm2=0.0075 rsh_tm1=0.015
.temp -30

V1 a1 0 dc 0 ac 1
X1 a1 0 0 inductor w=30e-6 s=2.1e-6 d=240e-6 nr_r=1

V2 a2 0 dc 0 ac 1
X2 a2 0 0 inductor w=8e-6 s=3e-6 d=160e-6 nr_r=3

.control
set num_threads=1
ac lin 1 1.9e9 1.9e9
let z1 = -1/i(V1)
let z2 = -1/i(V2)
let z1_real = real(z1)
let z1_imag = imag(z1)
let z2_real = real(z2)
let z2_imag = imag(z2)
echo "z1_real = $&z1_real"
echo "z1_imag = $&z1_imag"
echo "z2_real = $&z2_real"
echo "z2_imag = $&z2_imag"
.endc
.end
