{#- One resonator of bpf: the port tap, the spiral with its tank and its local return. qres holds it alone,
    bpf twice, so that the two can't drift apart. -#}
{%- macro resonator(side, port, node, ret, s, a, r, um) -%}
* port tap{{ (' ' ~ side) if side }}: Cp to VSS, Ce to the resonator node
{%- for k in range(1, a.counts.cp + 1) %}
XCP{{ side }}_{{ k }} {{ port }} VSS cap_cmim w={{ a.unit }}u l={{ a.unit }}u m=1
{%- endfor %}
{%- for k in range(1, a.counts.ce + 1) %}
XCE{{ side }}_{{ k }} {{ node }} {{ port }} cap_cmim w={{ a.unit }}u l={{ a.unit }}u m=1
{%- endfor %}
* resonator{{ (' ' ~ side) if side }}: spiral and tank capacitor
XL{{ side }} {{ node }} {{ ret }} VSS inductor w={{ um(s.w_m) }}u s={{ um(s.s_m) }}u d={{ um(s.d_m) }}u nr_r={{ s.nr }}
{%- for k in range(1, a.counts.ct + 1) %}
XCT{{ side }}_{{ k }} {{ node }} VSS cap_cmim w={{ a.unit }}u l={{ a.unit }}u m=1
{%- endfor %}
* spiral return{{ (' ' ~ side) if side }}: local decaps fed from VDD through rppd
{%- for k in range(1, r.decap_count + 1) %}
XCD{{ side }}_{{ k }} {{ ret }} VSS cap_cmim w={{ um(r.decap.w_m) }}u l={{ um(r.decap.l_m) }}u m=1
{%- endfor %}
XRF{{ side }} VDD {{ ret }} VSS rppd w={{ um(r.rppd_w_m) }}u l={{ um(r.rppd_l_m) }}u m=1 b={{ r.rppd_b }}
{%- endmacro %}
