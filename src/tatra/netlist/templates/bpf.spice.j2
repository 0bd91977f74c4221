* bpf: 1.9 GHz Q-enhanced second-order bandpass filter of tatra-qtune, top-C coupled, capacitive port taps.
* f0 {{ "%.4g"|format(d.request.f0_hz / 1e9) }} GHz, bandwidth {{ "%.4g"|format(d.request.bw_hz / 1e6) }} MHz, ports {{ "%g"|format(d.request.z0_ohm) }} ohm; spirals return to local decaps fed from VDD through rppd.
* Written by: {{ command }}
* from {{ source }}; generated, do not edit.
.subckt bpf RF_IN RF_OUT VDD VSS{% for bit in range(bits) %} QT{{ bit }}{% endfor %}
* port taps: Cp to VSS, Ce to the resonator node
XCP1 RF_IN VSS cap_cmim w={{ um(c.cp.w_m) }}u l={{ um(c.cp.l_m) }}u m=1
XCE1 N1 RF_IN cap_cmim w={{ um(c.ce.w_m) }}u l={{ um(c.ce.l_m) }}u m=1
XCP2 RF_OUT VSS cap_cmim w={{ um(c.cp.w_m) }}u l={{ um(c.cp.l_m) }}u m=1
XCE2 N2 RF_OUT cap_cmim w={{ um(c.ce.w_m) }}u l={{ um(c.ce.l_m) }}u m=1
* resonators
XL1 N1 VR1 VSS inductor w={{ um(s.w_m) }}u s={{ um(s.s_m) }}u d={{ um(s.d_m) }}u nr_r={{ s.nr }}
XCT1 N1 VSS cap_cmim w={{ um(c.ct.w_m) }}u l={{ um(c.ct.l_m) }}u m=1
XL2 N2 VR2 VSS inductor w={{ um(s.w_m) }}u s={{ um(s.s_m) }}u d={{ um(s.d_m) }}u nr_r={{ s.nr }}
XCT2 N2 VSS cap_cmim w={{ um(c.ct.w_m) }}u l={{ um(c.ct.l_m) }}u m=1
* top-C coupling
XC12 N1 N2 cap_cmim w={{ um(c.c12.w_m) }}u l={{ um(c.c12.l_m) }}u m=1
* spiral returns
{%- for k in range(1, r.decap_count + 1) %}
XCD1_{{ k }} VR1 VSS cap_cmim w={{ um(r.decap.w_m) }}u l={{ um(r.decap.l_m) }}u m=1
{%- endfor %}
{%- for k in range(1, r.decap_count + 1) %}
XCD2_{{ k }} VR2 VSS cap_cmim w={{ um(r.decap.w_m) }}u l={{ um(r.decap.l_m) }}u m=1
{%- endfor %}
XRF1 VDD VR1 VSS rppd w={{ um(r.rppd_w_m) }}u l={{ um(r.rppd_l_m) }}u m=1 b={{ r.rppd_b }}
XRF2 VDD VR2 VSS rppd w={{ um(r.rppd_w_m) }}u l={{ um(r.rppd_l_m) }}u m=1 b={{ r.rppd_b }}
* loss compensation: copies of the sized generator pair side by side
{%- for k in range(1, d.generator.copies + 1) %}
XNR{{ k }} N1 N2 VDD VSS{% for bit in range(bits) %} QT{{ bit }}{% endfor %} negres
{%- endfor %}
.ends bpf
