{%- from "resonator.j2" import resonator -%}
* bpf: 1.9 GHz Q-enhanced second-order bandpass filter of tatra-qtune, top-C coupled, capacitive port taps.
* f0 {{ "%.4g"|format(d.request.f0_hz / 1e9) }} GHz, bandwidth {{ "%.4g"|format(d.request.bw_hz / 1e6) }} MHz, ports {{ "%g"|format(d.request.z0_ohm) }} ohm; spirals return to local decaps fed from VDD through rppd.
* cmim unit {{ a.unit }} x {{ a.unit }} um: Ce {{ a.counts.ce }}, Cp {{ a.counts.cp }}, Ct {{ a.counts.ct }} and C12 {{ a.counts.c12 }} units.
* Written by: {{ command }}
* from {{ source }}; generated, do not edit.
.subckt bpf RF_IN RF_OUT VDD VSS{% for bit in range(bits) %} QT{{ bit }}{% endfor %}
{{ resonator("1", "RF_IN", "N1", "VR1", s, a, r, um) }}
{{ resonator("2", "RF_OUT", "N2", "VR2", s, a, r, um) }}
* top-C coupling
{%- for k in range(1, a.counts.c12 + 1) %}
XC12_{{ k }} N1 N2 cap_cmim w={{ a.unit }}u l={{ a.unit }}u m=1
{%- endfor %}
* loss compensation: copies of the sized generator pair side by side
{%- for k in range(1, d.generator.copies + 1) %}
XNR{{ k }} N1 N2 VDD VSS{% for bit in range(bits) %} QT{{ bit }}{% endfor %} negres
{%- endfor %}
.ends bpf
