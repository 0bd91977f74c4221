* cost: the negres cell alone at code {{ code }}, Gneg = Re(Yin) and Cadd = Im(Yin)/w at N1 with N2 at VDD
{{ header }}
VSUP vsup 0 {vdd}
LBOND vsup vdd 1n
VN1 n1 0 dc {vdd} ac 1
VN2 n2 0 dc {vdd}
{%- for pin, level in pins %}
VQT{{ pin }} qt{{ pin }} 0 {{ level }}
{%- endfor %}
XDUT n1 n2 vdd 0{% for pin, level in pins %} qt{{ pin }}{% endfor %} negres
{%- if gate %}

* the gate's rppd on its own, for its resistance
VRG rg 0 0.01
XRG rg 0 0 rppd w={{ gate.w }}u l={{ gate.l }}u m=1 b={{ gate.b }}
{%- endif %}

.control
set num_threads=1
op
let idd = i(lbond) * 1e3
echo "idd_ma = $&idd"
{%- if gate %}
let rg = -0.01 / i(vrg)
echo "rg_ohm = $&rg"
{%- endif %}
{%- for name, f in frequencies %}
ac lin 1 {{ "%g"|format(f) }} {{ "%g"|format(f) }}
let y = -i(vn1)
let gneg = real(y) * 1e3
let cadd = imag(y) / (2 * pi * {{ "%g"|format(f) }}) * 1e15
echo "gneg_{{ name }}_ms = $&gneg"
echo "cadd_{{ name }}_ff = $&cadd"
{%- endfor %}
.endc
.end
