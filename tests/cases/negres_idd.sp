* negres_idd: supply current of the negres schematic (negres.spice beside this deck) at tt, 22 C, with
* N1 and N2 at VDD as in the filter; held against the sizer's 2 x Id + Iref.
.temp 22
.include negres.spice
VDD vdd 0 1.2
XDUT vdd vdd vdd 0 negres
.control
set num_threads=1
op
let idd = -i(vdd)
echo "idd = $&idd"
.endc
.end
