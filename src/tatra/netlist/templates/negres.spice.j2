* negres: loss-compensation generator pair of the tatra-qtune 1.9 GHz Q-enhanced bandpass filter.
* Two capacitive-feedback NMOS generators (gate on the resonator node N1 or N2, C1 gate to source,
* C2 source to VSS, drain at VDD, tail current from an NMOS mirror into the source) and their shared
* rppd-referenced bias. Kit devices only: sg13_lv_nmos, cap_cmim (top plate first), rppd.
* Gneg target {{ "%.3g"|format(d.gneg_target_s * 1e3) }} mS per generator at {{ "%.4g"|format(d.f0_hz / 1e9) }} GHz (tt, 22 C).
* Written by: {{ command }}
* from {{ source }}; generated, do not edit.
.subckt negres N1 N2 VDD VSS
* generators: source followers with capacitive feedback
XM1A VDD N1 S1 VSS sg13_lv_nmos w={{ um(g.finger_w_m * g.ng) }}u l={{ um(g.l_m) }}u ng={{ g.ng }} m=1
XM1B VDD N2 S2 VSS sg13_lv_nmos w={{ um(g.finger_w_m * g.ng) }}u l={{ um(g.l_m) }}u ng={{ g.ng }} m=1
XC1A N1 S1 cap_cmim w={{ um(d.c1.w_m) }}u l={{ um(d.c1.l_m) }}u m=1
XC1B N2 S2 cap_cmim w={{ um(d.c1.w_m) }}u l={{ um(d.c1.l_m) }}u m=1
XC2A S1 VSS cap_cmim w={{ um(d.c2.w_m) }}u l={{ um(d.c2.l_m) }}u m=1
XC2B S2 VSS cap_cmim w={{ um(d.c2.w_m) }}u l={{ um(d.c2.l_m) }}u m=1
* tail mirror: outputs into the generators' sources, reference diode fed from VDD through rppd
XM2A S1 NB VSS VSS sg13_lv_nmos w={{ um(t.finger_w_m * t.ng) }}u l={{ um(t.l_m) }}u ng={{ t.ng }} m=1
XM2B S2 NB VSS VSS sg13_lv_nmos w={{ um(t.finger_w_m * t.ng) }}u l={{ um(t.l_m) }}u ng={{ t.ng }} m=1
XM3 NB NB VSS VSS sg13_lv_nmos w={{ um(r.finger_w_m * r.ng) }}u l={{ um(r.l_m) }}u ng={{ r.ng }} m=1
XRREF VDD NB VSS rppd w={{ um(r.rppd_w_m) }}u l={{ um(r.rppd_l_m) }}u m=1 b={{ r.rppd_b }}
* dummies at both ends of the common-centroid row, every terminal on VSS
XMD1 VSS VSS VSS VSS sg13_lv_nmos w={{ um(m.finger_w_m * m.ng) }}u l={{ um(m.l_m) }}u ng={{ m.ng }} m=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w={{ um(m.finger_w_m * m.ng) }}u l={{ um(m.l_m) }}u ng={{ m.ng }} m=1
.ends negres
