* negres: loss-compensation generator pair of the tatra-qtune 1.9 GHz Q-enhanced bandpass filter.
* Two capacitive-feedback NMOS generators (C1 from N1 or N2 to the source, C2 from the source to VSS, the
* gate fed from the node through a small rppd that rolls Gneg off above the passband) with a tail DAC
* switched by the static code QT0..QT{{ k.bits - 1 }} on an always-on base, all mirrored from one diode fed by an rppd
* through a stack of weak-inversion diodes, so that the current rises with temperature as the spiral's loss
* does. The drains and the reference sit on their own node VNR, closed to VSS by cmim decaps and fed from
* VDD through damping rppd bars, so the bond wire neither couples the resonators nor feeds the reference.
* Gneg target {{ "%.3g"|format(d.gneg_target_s * 1e3) }} mS per generator at {{ "%.4g"|format(d.f0_hz / 1e9) }} GHz (tt, 22 C).
* Written by: {{ command }}
* from {{ source }}; generated, do not edit.
.subckt negres N1 N2 VDD VSS{% for bit in range(k.bits) %} QT{{ bit }}{% endfor %}
* own supply node: damping rppd from VDD, decaps to VSS
{%- for i in range(1, d.supply.rppd_count + 1) %}
XRS{{ i }} VDD VNR VSS rppd w={{ um(d.supply.rppd_w_m) }}u l={{ um(d.supply.rppd_l_m) }}u m=1 b={{ d.supply.rppd_b }}
{%- endfor %}
{%- for i in range(1, d.supply.decap_count + 1) %}
XCS{{ i }} VNR VSS cap_cmim w={{ um(d.supply.decap.w_m) }}u l={{ um(d.supply.decap.l_m) }}u m=1
{%- endfor %}
{%- for side, node, source, gate in (("A", "N1", "S1", "G1"), ("B", "N2", "S2", "G2")) %}
* generator {{ side }}
XM1{{ side }} VNR {{ gate if d.get("gate") else node }} {{ source }} VSS sg13_lv_nmos w={{ um(g.finger_w_m * g.ng) }}u l={{ um(g.l_m) }}u ng={{ g.ng }} m=1
{%- if d.get("gate") %}
XRG{{ side }} {{ node }} {{ gate }} VSS rppd w={{ um(d.gate.rppd_w_m) }}u l={{ um(d.gate.rppd_l_m) }}u m=1 b={{ d.gate.rppd_b }}
{%- endif %}
XC1{{ side }} {{ node }} {{ source }} cap_cmim w={{ um(d.c1.w_m) }}u l={{ um(d.c1.l_m) }}u m=1
XC2{{ side }} {{ source }} VSS cap_cmim w={{ um(d.c2.w_m) }}u l={{ um(d.c2.l_m) }}u m=1
* tail DAC {{ side }}: base, then bit n of 2^n units behind its switch
XM2{{ side }} {{ source }} NB VSS VSS sg13_lv_nmos w={{ um(k.finger_w_m * k.base_ng) }}u l={{ um(k.l_m) }}u ng={{ k.base_ng }} m=1
{%- for bit in range(k.bits) %}
XM2{{ side }}{{ bit }} D{{ side }}{{ bit }} NB VSS VSS sg13_lv_nmos w={{ um(k.finger_w_m * 2 ** bit) }}u l={{ um(k.l_m) }}u ng={{ 2 ** bit }} m=1
XSW{{ side }}{{ bit }} {{ source }} QT{{ bit }} D{{ side }}{{ bit }} VSS sg13_lv_nmos w={{ um(k.switch_finger_w_m * 2 ** bit) }}u l={{ um(k.switch_l_m) }}u ng={{ 2 ** bit }} m=1
{%- endfor %}
{%- endfor %}
{%- if r.get("stack") %}
* tracking reference: rppd from VDD into weak-inversion diodes stacked on the mirror diode
XM3 NB NB VSS VSS sg13_lv_nmos w={{ um(r.finger_w_m * r.ng) }}u l={{ um(r.l_m) }}u ng={{ r.ng }} m=1
{%- for i in range(r.stack.count) %}
XMS{{ i }} ST{{ i }} ST{{ i }} {{ "NB" if loop.last else "ST" ~ (i + 1) }} VSS sg13_lv_nmos w={{ um(r.stack.finger_w_m * r.stack.ng) }}u l={{ um(r.stack.l_m) }}u ng={{ r.stack.ng }} m=1
{%- endfor %}
XRREF VNR ST0 VSS rppd w={{ um(r.rppd_w_m) }}u l={{ um(r.rppd_l_m) }}u m=1 b={{ r.rppd_b }}
{%- else %}
* reference diode fed from VDD through rppd
XM3 NB NB VSS VSS sg13_lv_nmos w={{ um(r.finger_w_m * r.ng) }}u l={{ um(r.l_m) }}u ng={{ r.ng }} m=1
XRREF VNR NB VSS rppd w={{ um(r.rppd_w_m) }}u l={{ um(r.rppd_l_m) }}u m=1 b={{ r.rppd_b }}
{%- endif %}
* dummies at the row ends, every terminal on VSS
XMD1 VSS VSS VSS VSS sg13_lv_nmos w={{ um(m.finger_w_m * m.ng) }}u l={{ um(m.l_m) }}u ng={{ m.ng }} m=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w={{ um(m.finger_w_m * m.ng) }}u l={{ um(m.l_m) }}u ng={{ m.ng }} m=1
{%- if d.get("dac_dummy") %}
XMD3 VSS VSS VSS VSS sg13_lv_nmos w={{ um(d.dac_dummy.finger_w_m * d.dac_dummy.ng) }}u l={{ um(d.dac_dummy.l_m) }}u ng={{ d.dac_dummy.ng }} m=1
XMD4 VSS VSS VSS VSS sg13_lv_nmos w={{ um(d.dac_dummy.finger_w_m * d.dac_dummy.ng) }}u l={{ um(d.dac_dummy.l_m) }}u ng={{ d.dac_dummy.ng }} m=1
{%- endif %}
.ends negres
