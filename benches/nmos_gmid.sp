* nmos_gmid: characterisation of sg13_lv_nmos for the sizer of the negres generator (tatra.negres.size).
* Generator bias: drain and gate at VDD, current forced out of the source (the tail's mirror current);
* prints the source voltage and the small-signal figures per um of width; Cgs and Cgd include the
* overlap capacitances (cgsol, cgdol) and Csb the source junction (cjs). Diode bias (tail mirror and
* reference): gate = drain, current forced in; prints Vgs and Vdsat. Fixed list of points:
* L = 130, 200, 300 nm (generator), 500, 1000 nm (mirror); current density 0.25 to 48 uA/um, named in quarters of a uA/um (q4 = 1 uA/um). The mirror's
* output device (drain at 0.6 V, the generator's source) prints its output conductance and current.
* Stack bias (the tracking reference's stacked diodes): L = 300 nm, gate = drain, current forced in, source
* held at 0.3 to 0.9 V above the bulk (VSS); prints Vgs at 1/64 to 4 uA/um, named in 64ths (s64 = 1 uA/um).
* Each device is 10 fingers of 5 um (W = 50 um), the finger width the sizer draws.
.param lg=0.13u jd=10 vsb=0.5 js=0.25
VDD vdd 0 {vdd}
XG vdd vdd sg 0 sg13_lv_nmos w=50u l={lg} ng=10 m=1
IG sg 0 {jd*50e-6}
XD dd dd 0 0 sg13_lv_nmos w=50u l={lg} ng=10 m=1
ID vdd dd {jd*50e-6}
* the same diode in 2 um fingers, as narrow as the DAC's units: the narrow-width effect raises its Vgs
XD2 dn dn 0 0 sg13_lv_nmos w=50u l={lg} ng=25 m=1
ID2 vdd dn {jd*50e-6}
* mirror output at the generator's source voltage (about 0.6 V): its output conductance
XT dt dd 0 0 sg13_lv_nmos w=50u l={lg} ng=10 m=1
VT dt 0 0.6
* stacked diode: source above the bulk
XS ds ds ss 0 sg13_lv_nmos w=50u l=0.3u ng=10 m=1
IS vdd ds {js*50e-6}
VSB ss 0 {vsb}
* the cell whose sizer uses the table, biased as in the filter (N1, N2 at VDD), at its highest code
VDUT vdut 0 {vdd}
XDUT vdut vdut vdut 0 vdut vdut vdut vdut vdut vdut vdut negres
.control
set num_threads=1
op
let idd = -i(vdut) * 1e3
echo "negres_idd_ma = $&idd"
foreach l 130 200 300 500 1000
  foreach q 1 2 4 8 16 24 32 48 64 96 128 192
    let lv = $l * 1e-9
    alterparam lg = $&lv
    let jv = $q / 4
    alterparam jd = $&jv
    reset
    op
    let name = $l
    if $l < 400
      let vs = v(sg)
      let gm = @n.xg.nsg13_lv_nmos[gm] / 50
      let gmb = @n.xg.nsg13_lv_nmos[gmb] / 50
      let gds = @n.xg.nsg13_lv_nmos[gds] / 50
      let cgs = (@n.xg.nsg13_lv_nmos[cgs] + @n.xg.nsg13_lv_nmos[cgsol]) / 50
      let cgd = (@n.xg.nsg13_lv_nmos[cgd] + @n.xg.nsg13_lv_nmos[cgdol]) / 50
      let csb = (@n.xg.nsg13_lv_nmos[csb] + @n.xg.nsg13_lv_nmos[cjs]) / 50
      echo "gen_l{$l}_q{$q}_vs = $&vs"
      echo "gen_l{$l}_q{$q}_gm_per_um = $&gm"
      echo "gen_l{$l}_q{$q}_gmb_per_um = $&gmb"
      echo "gen_l{$l}_q{$q}_gds_per_um = $&gds"
      echo "gen_l{$l}_q{$q}_cgs_per_um = $&cgs"
      echo "gen_l{$l}_q{$q}_cgd_per_um = $&cgd"
      echo "gen_l{$l}_q{$q}_csb_per_um = $&csb"
    else
      let vgs = v(dd)
      let vdsat = @n.xd.nsg13_lv_nmos[vdss]
      let gout = @n.xt.nsg13_lv_nmos[gds] / 50
      let iout = -i(vt) * 1e6 / 50
      echo "diode_l{$l}_q{$q}_vgs = $&vgs"
      let vgs2 = v(dn)
      echo "diode2_l{$l}_q{$q}_vgs = $&vgs2"
      echo "diode_l{$l}_q{$q}_vdsat = $&vdsat"
      echo "diode_l{$l}_q{$q}_gout_per_um = $&gout"
      echo "diode_l{$l}_q{$q}_jout_ua_per_um = $&iout"
    end
  end
end
foreach mv 300 400 500 600 700 800 900
  foreach s 1 2 4 8 16 32 64 128 256
    let vv = $mv / 1000
    alterparam vsb = $&vv
    let jv = $s / 64
    alterparam js = $&jv
    reset
    op
    let vgs = v(ds) - v(ss)
    echo "stack_v{$mv}_s{$s}_vgs = $&vgs"
  end
end
.endc
.end
