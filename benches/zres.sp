* zres: impedance at N of one resonator qres, RF in 50 ohm, VDD through the bond wire, 1.5 to 4.5 GHz

* supply through the bond wire
VSUP vsup 0 {vdd}
LBOND vsup vdd 1n

* port: its source resistance to a silent source
VRF src 0 dc 0 ac 0
RRF src rf 50

* 1 A into N, so v(n) is Z in ohm
IN 0 n dc 0 ac 1

XDUT rf n vdd 0 qres

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* Alone, without bpf's coupling cap and generator, the resonator sits near 3 GHz, not at f0: the sweep
* runs to 4.5 GHz so that both -3 dB points of every corner fall inside it.
ac lin 301 1.5e9 4.5e9
let z_re = real(v(n))
let z_im = imag(v(n))
wrdata zres.data z_re z_im

* a cross-check on the post script's figures
let z_mag = abs(v(n))
meas ac z_peak_ohm max z_mag
.endc
.end
