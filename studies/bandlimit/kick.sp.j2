* kick: bpf's schematic kicked at N1, RF_IN on {{ termination.label }}, RF_OUT in 50 ohm, code {{ code }}
{{ header }}
VSUP vsup 0 {vdd}
LBOND vsup vdd 1n
{{ termination.lines }}
ROUT rf_out 0 50
{%- for pin, level in pins %}
VQT{{ pin }} qt{{ pin }} 0 {{ level }}
{%- endfor %}
XDUT rf_in rf_out vdd 0{% for pin, level in pins %} qt{{ pin }}{% endfor %} n1 n2 bpf

IKICK 0 n1 pulse(0 1m 0 1p 1p 10p 1)

* The ring falls to microvolts on a 1.2 V node, so the tolerances sit far below the default.
.options reltol=1e-6 vntol=1e-12 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 30n 0 5p
wrdata kick.data v(n1) v(n2)
let points = length(time)
echo "points = $&points"
.endc
.end
