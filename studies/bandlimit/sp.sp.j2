* sp: S-parameters of bpf's schematic between 50 ohm ports, code {{ code }}
{{ header }}
VSUP vsup 0 {vdd}
LBOND vsup vdd 1n
VP1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
VP2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
{%- for pin, level in pins %}
VQT{{ pin }} qt{{ pin }} 0 {{ level }}
{%- endfor %}
XDUT rf_in rf_out vdd 0{% for pin, level in pins %} qt{{ pin }}{% endfor %} n1 n2 bpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
sp lin {{ points }} {{ start }} {{ stop }}
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
wrdata sp.data s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
let points = length(frequency)
echo "points = $&points"
.endc
.end
