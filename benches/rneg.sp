* rneg: the negres generators at 1.9 GHz, each seen alone at its own port (N1, then N2), and the supply current.
* Gneg = Re(Yin), added capacitance Cadd = Im(Yin)/w; the other port held at VDD (AC ground), as the other
* resonator's node sits at VDD in DC. VDD through 1 nH from the ideal source (a bond wire, architecture 7).
VSUP vsup 0 {vdd}
LBOND1 vsup vdd1 1n
LBOND2 vsup vdd2 1n
* generator 1 driven at N1
VN1 n1a 0 dc {vdd} ac 1
VN2Q n2a 0 dc {vdd}
XDUT1 n1a n2a vdd1 0 negres
* generator 2 driven at N2, in a second copy of the cell
VN1Q n1b 0 dc {vdd}
VN2 n2b 0 dc {vdd} ac 1
XDUT2 n1b n2b vdd2 0 negres
.control
set num_threads=1
op
let idd = i(lbond1) * 1e3
echo "idd_ma = $&idd"
ac lin 1 1.9e9 1.9e9
let y1 = -i(vn1)
let y2 = -i(vn2)
let w0 = 2 * pi * 1.9e9
let gneg1 = real(y1) * 1e3
let gneg2 = real(y2) * 1e3
let cadd1 = imag(y1) / w0 * 1e12
let cadd2 = imag(y2) / w0 * 1e12
let match = 100 * abs(gneg1 - gneg2) / abs(0.5 * (gneg1 + gneg2))
echo "gneg1_ms = $&gneg1"
echo "gneg2_ms = $&gneg2"
echo "cadd1_pf = $&cadd1"
echo "cadd2_pf = $&cadd2"
echo "gneg_match_pct = $&match"
.endc
.end
