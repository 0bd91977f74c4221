* negres_idd: supply current of the negres schematic (negres.spice beside this deck) at tt, 22 C, with
* N1 and N2 at VDD as in the filter and the code pins at qt_code from code.inc; held against the sizer's
* 2 x (base + code) x unit current + Iref.
.temp 22
.include negres.spice
.include code.inc
VDD vdd 0 1.2
VQT0 qt0 0 {1.2 * (qt_code - 2 * floor(qt_code / 2))}
VQT1 qt1 0 {1.2 * (floor(qt_code / 2) - 2 * floor(qt_code / 4))}
VQT2 qt2 0 {1.2 * (floor(qt_code / 4) - 2 * floor(qt_code / 8))}
VQT3 qt3 0 {1.2 * (floor(qt_code / 8) - 2 * floor(qt_code / 16))}
VQT4 qt4 0 {1.2 * (floor(qt_code / 16) - 2 * floor(qt_code / 32))}
VQT5 qt5 0 {1.2 * (floor(qt_code / 32) - 2 * floor(qt_code / 64))}
VQT6 qt6 0 {1.2 * (floor(qt_code / 64) - 2 * floor(qt_code / 128))}
XDUT vdd vdd vdd 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 negres
.control
set num_threads=1
op
let idd = -i(vdd)
echo "idd = $&idd"
.endc
.end
