#!/bin/sh
# run a block bench at one corner: run_corner.sh <bench.sp> <tt|ss|ff> [run folder]
set -e
bench=$(readlink -f "$1")
corner=$2
folder=$(readlink -f "${3:-.}")
case $corner in
  tt) vdd=1.8; temp=27 ;;
  ss) vdd=1.62; temp=-40 ;;
  ff) vdd=1.98; temp=125 ;;
  *) echo "corner must be tt, ss or ff" >&2; exit 1 ;;
esac
name=$(basename "$bench" .sp)_$corner
cells=$(dirname "$bench")/../../cells

mkdir -p "$folder"
sed -e "s|^\.lib \(.*sky130\.lib\.spice\) [a-z]*$|.lib \1 $corner|" \
    -e "s|^\.temp .*|.temp $temp|" \
    -e "s|^\.param vdd=.*|.param vdd=$vdd|" \
    -e "s|\.\./\.\./cells|$cells|" "$bench" > "$folder/$name.sp"

# the kit needs its own ngspice settings for nf
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
cd "$folder"
ngspice -b "$name.sp" > "$name.log" 2>&1
grep -E '^[a-z0-9_]+ = ' "$name.log" | grep -v '^[a-z_0-9]* *= *[-0-9.e+]*$' || true
grep -E '^[a-z0-9_]+ = [-0-9.e+]+$' "$name.log" | grep -E '_(ns|ps|ua|na|ff|khz|mhz|mv|v|pct|ok)( |$)' || true
