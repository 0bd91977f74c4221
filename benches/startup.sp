* startup: negres's reference current from a supply ramp from 0 V, and at 0.9 and 1.1 of the supply
* N1 and N2 on the ideal source (the resonator nodes sit at VDD in DC and are AC ground here); VDD through
* 1 nH from it (a bond wire). The source's PWL ramps from 0 V to {vdd} in 100 ns for the transient only.
VSUP vsup 0 dc {vdd} pwl(0 0 100n {vdd})
LBOND vsup vdd 1n

* code pins at the sizer's tt 22 C code, following the supply as a register on it would
.param qt_code = 36
EQT0 qt0 0 vsup 0 {qt_code - 2 * floor(qt_code / 2)}
EQT1 qt1 0 vsup 0 {floor(qt_code / 2) - 2 * floor(qt_code / 4)}
EQT2 qt2 0 vsup 0 {floor(qt_code / 4) - 2 * floor(qt_code / 8)}
EQT3 qt3 0 vsup 0 {floor(qt_code / 8) - 2 * floor(qt_code / 16)}
EQT4 qt4 0 vsup 0 {floor(qt_code / 16) - 2 * floor(qt_code / 32)}
EQT5 qt5 0 vsup 0 {floor(qt_code / 32) - 2 * floor(qt_code / 64)}
EQT6 qt6 0 vsup 0 {floor(qt_code / 64) - 2 * floor(qt_code / 128)}
XDUT vsup vsup vdd 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 negres

* Reference current read from a replica of the mirror diode XM3 held at the NB voltage: the extracted
* netlist renumbers its devices, so @n.xdut.xm3...[ids] exists on the schematic only, while net nb keeps its name.
* Keep the replica XM3's size; tests/test_measure_startup.py holds it to designs/negres.yaml.
EREPLICA nb_copy 0 xdut.nb 0 1
XMREPLICA nb_copy nb_copy 0 0 sg13_lv_nmos w=9.74u l=1u ng=4 m=1

* KLU: on the extracted netlist a 5 us transient took 5 min, where Sparse had not finished it after 15 min.
.option klu

.control
set num_threads=1
let supply = @vsup[dc]

* Each point goes to startup.data in the run folder, where tatra.measure.startup finds the figures.
echo point supply_v iref_ua idd_ma > startup.data

* operating points at the supply, 0.9 and 1.1 of it
foreach factor 1 0.9 1.1
  set point = op
  if $factor < 1
    set point = low
  end
  if $factor > 1
    set point = high
  end
  let volts = $factor * supply
  alter vsup dc = volts
  op
  let iref = -i(ereplica) * 1e6
  let idd = i(lbond) * 1e3
  echo $point $&volts $&iref $&idd >> startup.data
  destroy all
end
alter vsup dc = supply

* Start-up: uic starts every node at 0 V, with the source at the ramp's 0 V; 1 us in steps of at most
* 5 ns, 200 steps or more.
tran 1n 1u 0 5n uic
let last = length(time) - 1
let volts = v(vsup)[last]
let iref = -i(ereplica)[last] * 1e6
let idd = i(lbond)[last] * 1e3
echo final $&volts $&iref $&idd >> startup.data
.endc
.end
