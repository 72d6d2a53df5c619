#!/bin/sh
# run a bench deck at one corner or crossing: run_corner.sh <bench.sp> <corner> [run folder]
set -e
bench=$(readlink -f "$1")
corner=$2
folder=$(readlink -f "${3:-.}")
root=$(readlink -f "$(dirname "$0")/../..")
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

# devices, passives, supply, temperature
# tt, ss and ff are the sign-off corners; the rest are the crossings that the ranges allow
case $corner in
  tt)        fet=tt; rc=typical; vdd=1.8;  temp=27 ;;
  ss)        fet=ss; rc=high;    vdd=1.62; temp=-40 ;;
  ff)        fet=ff; rc=low;     vdd=1.98; temp=125 ;;
  ss_hot)    fet=ss; rc=high;    vdd=1.62; temp=125 ;;
  ff_cold)   fet=ff; rc=low;     vdd=1.98; temp=-40 ;;
  ff_low)    fet=ff; rc=low;     vdd=1.62; temp=125 ;;
  ss_rclow)  fet=ss; rc=low;     vdd=1.62; temp=-40 ;;
  ff_rchigh) fet=ff; rc=high;    vdd=1.98; temp=125 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
case $rc in
  typical) res=nom; cap=nom ;;
  *) res=$rc; cap=$rc ;;
esac
name=$(basename "$bench" .sp)_$corner

mkdir -p "$folder"
cat > "$folder/$name.lib" <<EOF
* $fet devices with $rc resistors and capacitors, written by run_corner.sh
.lib corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$fet.spice
.include $kit/continuous/parameters_res_$res.spice
.include $kit/continuous/parameters_cap_$cap.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$fet.spice
.include $kit/corners/$fet/specialized_cells.spice
.include $kit/rescap/res_${rc}__cap_${rc}.spice
.include $kit/rescap/res_${rc}__cap_${rc}__lin.spice
.endl corner
EOF

# block benches name their cells from benches/blocks, row benches from the project root
sed -e "s|^\.lib .*sky130\.lib\.spice [a-z]*$|.lib $folder/$name.lib corner|" \
    -e "s|^\.temp .*|.temp $temp|" \
    -e "s|^\.param vdd=.*|.param vdd=$vdd|" \
    -e "s|\.\./\.\./cells|$root/cells|" \
    -e "s|^\.include \([a-z]\)|.include $root/\1|" "$bench" > "$folder/$name.sp"
grep -q '^\.lib ' "$folder/$name.sp" || { echo "$bench has no .lib line" >&2; exit 1; }
grep -q '^\.param vdd=' "$folder/$name.sp" || { echo "$bench has no .param vdd line" >&2; exit 1; }
grep -q '^\.temp ' "$folder/$name.sp" || sed -i "1a .temp $temp" "$folder/$name.sp"

# the kit needs its own ngspice settings for nf
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
cd "$folder"
# a run that has not ended after 20 CPU minutes is stuck in its operating point
status=0
(ulimit -t 1200; ngspice -b "$name.sp" > "$name.log" 2>&1) || status=$?
if [ $status -ne 0 ] || grep -qi '^error\|simulation(s) aborted' "$name.log"; then
  echo "$name: ngspice failed, see $folder/$name.log" >&2
  exit 1
fi
grep -E '^[a-z0-9_]+ *= ' "$name.log" || true
