* inductor_ac: the spiral's pi-model at ss and 100 C, driven at 1.9 GHz three ways, then 2 to 10 GHz
.include ../../models/inductor.spice
.param rsh_tm2=0.0145 rsh_tm1=0.021
.temp 100

* LB returned through a 20 pF decap, SUB grounded
V1 a1 0 dc 0 ac 1
X1 a1 r1 0 inductor w=20e-6 s=2.1e-6 d=210e-6 nr_r=2
C1 r1 0 20p

* LA and LB swapped
V2 a2 0 dc 0 ac 1
X2 r2 a2 0 inductor w=20e-6 s=2.1e-6 d=210e-6 nr_r=2
C2 r2 0 20p

* LB and SUB swapped, with a DC path for the floating return
V3 a3 0 dc 0 ac 1
X3 a3 0 r3 inductor w=20e-6 s=2.1e-6 d=210e-6 nr_r=2
C3 r3 0 20p
R3 r3 0 1e9

.control
set num_threads=1
ac lin 1 1.9e9 1.9e9
let z1 = -1/i(V1)
let z2 = -1/i(V2)
let z3 = -1/i(V3)
let z1_real = real(z1)
let z1_imag = imag(z1)
let z2_real = real(z2)
let z2_imag = imag(z2)
let z3_real = real(z3)
let z3_imag = imag(z3)
echo "z1_real = $&z1_real"
echo "z1_imag = $&z1_imag"
echo "z2_real = $&z2_real"
echo "z2_imag = $&z2_imag"
echo "z3_real = $&z3_real"
echo "z3_imag = $&z3_imag"
ac lin 5 2e9 10e9
let sweep = -1/i(V1)
let sweep_real = real(sweep)
let sweep_imag = imag(sweep)
let k = 0
while k < 5
  let point_real = sweep_real[k]
  let point_imag = sweep_imag[k]
  echo "sweep_real_$&k = $&point_real"
  echo "sweep_imag_$&k = $&point_imag"
  let k = k + 1
end
.endc
.end
