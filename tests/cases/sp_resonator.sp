* sp_resonator: stand-in bpf, one parallel RLC shunting a node that both ports share, and a 1.2 kohm supply load
.subckt bpf RF_IN RF_OUT VDD VSS
VLINK RF_IN RF_OUT 0
R1 RF_IN VSS 500
L1 RF_IN VSS 0.2n
C1 RF_IN VSS 33p
RLOAD VDD VSS 1.2k
.ends
