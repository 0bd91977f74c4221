* rneg_standin: a linear stand-in for negres, for running bench rneg without the kit's devices. At code k
* and T C, Gneg is -(1 + k/16) (1 + (T - 22)/200) mS at N1 and -(1.2 + k/20) (1 + (T - 22)/400) mS at N2,
* each rolled off by one pole at 3 GHz (1k, 53.05165f); the supply draws 1 + k/32 mA.
.subckt negres N1 N2 VDD VSS QT0 QT1 QT2 QT3 QT4 QT5 QT6
BCODE code VSS V = (V(QT0) + 2 * V(QT1) + 4 * V(QT2) + 8 * V(QT3) + 16 * V(QT4) + 32 * V(QT5) + 64 * V(QT6)) / V(VDD)

* generator at N1
EX1 x1 VSS N1 VDD 1
RX1 x1 y1 1k
CX1 y1 VSS 53.05165f
BG1 N1 VSS I = -(1e-3 + 1e-3 * V(code) / 16) * (1 + (temper - 22) / 200) * V(y1)

* generator at N2
EX2 x2 VSS N2 VDD 1
RX2 x2 y2 1k
CX2 y2 VSS 53.05165f
BG2 N2 VSS I = -(1.2e-3 + 1e-3 * V(code) / 20) * (1 + (temper - 22) / 400) * V(y2)

BIDD VDD VSS I = 1e-3 + 1e-3 * V(code) / 32
.ends negres
