* negres_dac: supply current of the negres schematic (negres.spice beside this deck) at tt, 27 C, at codes 0,
* 1 and 64, with the reference diode's, the base's and each bit's mirror current; N1 and N2 at VDD as in the filter.
.temp 27
.include negres.spice
VDD vdd 0 1.2
VQT0 qt0 0 0
VQT1 qt1 0 0
VQT2 qt2 0 0
VQT3 qt3 0 0
VQT4 qt4 0 0
VQT5 qt5 0 0
VQT6 qt6 0 0
XDUT vdd vdd vdd 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 negres
.control
set num_threads=1

* code 0
op
let idd = -i(vdd)
let iref = @n.xdut.xm3.nsg13_lv_nmos[ids]
let base = @n.xdut.xm2a.nsg13_lv_nmos[ids]
echo "idd_code0 = $&idd"
echo "iref_code0 = $&iref"
echo "base_code0 = $&base"

* code 1
alter vqt0 dc = 1.2
op
let idd = -i(vdd)
let iref = @n.xdut.xm3.nsg13_lv_nmos[ids]
let base = @n.xdut.xm2a.nsg13_lv_nmos[ids]
let bit = @n.xdut.xm2a0.nsg13_lv_nmos[ids]
echo "idd_code1 = $&idd"
echo "iref_code1 = $&iref"
echo "base_code1 = $&base"
echo "bit_code1 = $&bit"

* code 64
alter vqt0 dc = 0
alter vqt6 dc = 1.2
op
let idd = -i(vdd)
let iref = @n.xdut.xm3.nsg13_lv_nmos[ids]
let base = @n.xdut.xm2a.nsg13_lv_nmos[ids]
let bit = @n.xdut.xm2a6.nsg13_lv_nmos[ids]
echo "idd_code64 = $&idd"
echo "iref_code64 = $&iref"
echo "base_code64 = $&base"
echo "bit_code64 = $&bit"
.endc
.end
