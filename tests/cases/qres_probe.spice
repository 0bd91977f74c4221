* qres_probe: schematic of the layout that tests/cases/qres_probe.py draws
.subckt qres RF N VDD VSS
XCE_1 N RF cap_cmim w=8.835u l=8.835u m=1
XCP_1 RF VSS cap_cmim w=8.835u l=8.835u m=1
XL N VR VSS inductor w=25u s=2.1u d=221.26u nr_r=2
XCT_1 N VSS cap_cmim w=8.835u l=8.835u m=1
XCD_1 VR VSS cap_cmim w=20u l=20u m=1
XRF VDD VR VSS rppd w=1u l=3.6u m=1 b=0
.ends qres
