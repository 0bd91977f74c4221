* sp_resonator: stand-in bpf, one parallel RLC shunting a node that both ports share, a 1.2 kohm supply load
* and 10 uA of supply per unit of the code on QT0..QT6 (bit n at 1.2 V draws 2^n units)
.subckt bpf RF_IN RF_OUT VDD VSS QT0 QT1 QT2 QT3 QT4 QT5 QT6
VLINK RF_IN RF_OUT 0
R1 RF_IN VSS 500
L1 RF_IN VSS 0.2n
C1 RF_IN VSS 33p
RLOAD VDD VSS 1.2k
GQT0 VDD VSS QT0 VSS {1 * 10u / 1.2}
GQT1 VDD VSS QT1 VSS {2 * 10u / 1.2}
GQT2 VDD VSS QT2 VSS {4 * 10u / 1.2}
GQT3 VDD VSS QT3 VSS {8 * 10u / 1.2}
GQT4 VDD VSS QT4 VSS {16 * 10u / 1.2}
GQT5 VDD VSS QT5 VSS {32 * 10u / 1.2}
GQT6 VDD VSS QT6 VSS {64 * 10u / 1.2}
.ends
