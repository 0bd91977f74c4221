{%- from "resonator.j2" import resonator -%}
* qres: one resonator of bpf, its port tap, spiral, tank and local spiral return, without the generator.
* f0 {{ "%.4g"|format(d.request.f0_hz / 1e9) }} GHz; cmim unit {{ a.unit }} x {{ a.unit }} um: Ce {{ a.counts.ce }}, Cp {{ a.counts.cp }}, Ct {{ a.counts.ct }} units.
* Written by: {{ command }}
* from {{ source }}; generated, do not edit.
.subckt qres RF N VDD VSS
{{ resonator("", "RF", "N", "VR", s, a, r, um) }}
.ends qres
