* startup_standin: negres for bench startup, a resistor-fed kit diode as NB (its size set by the test), a resistive load
* and code-weighted conductances
.subckt negres N1 N2 VDD VSS QT0 QT1 QT2 QT3 QT4 QT5 QT6
RREF VDD NB 10k
XM3 NB NB VSS VSS sg13_lv_nmos w=8.08u l=1u ng=4 m=1
RLOAD VDD VSS 1k
* 10 uS for each unit of the code, drawn from VDD
GQT0 VDD VSS QT0 VSS 10u
GQT1 VDD VSS QT1 VSS 20u
GQT2 VDD VSS QT2 VSS 40u
GQT3 VDD VSS QT3 VSS 80u
GQT4 VDD VSS QT4 VSS 160u
GQT5 VDD VSS QT5 VSS 320u
GQT6 VDD VSS QT6 VSS 640u
.ends negres
