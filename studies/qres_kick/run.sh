#!/bin/sh
# Times kick.sp on one core: run.sh [QRES_NETLIST] [NEGRES_NETLIST], from the project's root.
set -eu
qres=$(realpath "${1:-build/qres/qres.spice}")
negres=$(realpath "${2:-build/extracted/negres.spice}")
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice
run=build/qres_kick/$(basename "$qres" .spice)
mkdir -p "$run"

# signoff's header and .spiceinit for a tt 22 C run
cat > "$run/header.spice" <<HEADER
.lib $kit/models/cornerMOSlv.lib mos_tt
.lib $kit/models/cornerMOShv.lib mos_tt
.lib $kit/models/cornerRES.lib res_typ
.lib $kit/models/cornerCAP.lib cap_typ
.lib $kit/models/cornerHBT.lib hbt_typ
.lib $kit/models/cornerDIO.lib dio_tt
.include $kit/models/sg13g2_bondpad.lib
.option seed=1
.temp 22
.param vdd=1.2
.param rsh_tm2=0.011
.param rsh_tm1=0.018
.include $(pwd)/models/inductor.spice
HEADER
{
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\n'
  for osdi in "$kit"/osdi/*.osdi; do printf "osdi '%s'\n" "$osdi"; done
} > "$run/.spiceinit"
cp studies/qres_kick/kick.sp "$run/kick.sp"
ln -sf "$qres" "$run/qres.spice"
ln -sf "$negres" "$run/negres.spice"

cd "$run"
SPICE_USERINIT_DIR=$(pwd) /usr/bin/time -f "cpu_s = %U" -o time.log ngspice -b kick.sp > kick.log 2>&1 || {
  echo "run.sh: ngspice failed in $run (kick.log)" >&2; exit 1; }
cat time.log
grep -E "^points = |Transient (timepoints|iterations|time)|Rejected|Total analysis time" kick.log
awk '/^points = /{p = $3} END{if (!p) exit 1}' kick.log || { echo "run.sh: no point count in $run/kick.log" >&2; exit 1; }
awk '/^cpu_s = /{c = $3} FILENAME == "kick.log" && /Transient timepoints/{n = $NF}
     END{if (!n) exit 1; printf "s_per_step = %.4g\n", c / n}' time.log kick.log
