#!/bin/sh
# each block's shortest bench at the crossings, outside CI: crossings.sh [folder]
set -u
folder=$(readlink -f "${1:-build/crossings}")
root=$(readlink -f "$(dirname "$0")/..")
jobs=${JOBS:-4}
mkdir -p "$folder"

benches=${BENCHES:-"benches/blocks/bias_tb.sp benches/blocks/vco_tb.sp benches/blocks/nov_tb.sp
benches/blocks/phase_gate_tb.sp benches/blocks/opamp_tb.sp benches/blocks/error_amp_tb.sp
benches/blocks/droop_cmp_tb.sp benches/por.sp benches/bias_startup.sp benches/ea_loop.sp
benches/buffer_loop.sp benches/setpoint.sp benches/test_path.sp"}
corners=${CORNERS:-"ss_hot ff_cold ff_low ss_rclow ff_rchigh"}

# one ngspice run a job, $jobs side by side
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c '
  folder=$0 root=$1 bench=$2 corner=$3
  out="$folder/$(basename "$bench" .sp)_$corner.figures"
  if sh "$root/benches/blocks/run_corner.sh" "$root/$bench" "$corner" "$folder" > "$out" 2>&1; then
    echo "done $bench $corner"
  else
    echo "FAILED $bench $corner (see $out)"
  fi' "$folder" "$root" 2>&1 | sort > "$folder/runs.txt"

# regulation on either side of the ratio change with slow devices, through signoff sim
for supply in 1.77 1.78; do
  run="$folder/regulation_ss_$supply"
  rm -rf "$run"
  if (cd "$root" && signoff sim signoff/wensley_rail.toml regulation --corner ss_1v62_m40c \
        --at vdd="$supply" -j 1 --out "$run") > "$run.log" 2>&1; then
    echo "done regulation ss_1v62_m40c vdd=$supply"
  else
    echo "FAILED regulation ss_1v62_m40c vdd=$supply (see $run.log)"
  fi
  cat "$run"/spec/regulation/*/run.log > "$run.figures" 2>/dev/null
done >> "$folder/runs.txt"

# figures by bench and crossing
for file in "$folder"/*.figures; do
  name=$(basename "$file" .figures)
  grep -E '^[a-z0-9_]+ *= *[-0-9.e+]+ *$' "$file" | sed "s|^|$name |"
done > "$folder/figures.txt"
cat "$folder/runs.txt"
! grep -q '^FAILED' "$folder/runs.txt"
