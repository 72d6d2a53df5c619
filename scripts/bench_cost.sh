#!/bin/sh
# CPU minutes and peak memory of single bench runs, outside CI: bench_cost.sh [folder]
# each line of the job list is "bench corner [signoff sim options]"
set -u
folder=$(readlink -f "${1:-build/costs}")
root=$(readlink -f "$(dirname "$0")/..")
jobs=${JOBS:-4}
config=${CONFIG:-signoff/wensley_rail.toml}
mkdir -p "$folder"
rm -f "$folder/runs.txt"
command -v /usr/bin/time >/dev/null 2>&1 || { echo "bench_cost: /usr/bin/time is missing" >&2; exit 1; }

list=${JOB_LIST:-"$root/scripts/bench_cost_jobs.txt"}
test -r "$list" || { echo "bench_cost: no job list $list" >&2; exit 1; }

# one signoff sim a job, $jobs side by side, each in its own folder
grep -v '^#' "$list" | grep -v '^ *$' | nl -w1 -s' ' | xargs -P "$jobs" -L 1 sh -c '
  folder=$0 root=$1 config=$2 index=$3 bench=$4 corner=$5
  shift 5
  run="$folder/$index-$bench-$corner"
  rm -rf "$run"
  cd "$root"
  /usr/bin/time -f "%U %S %M %e" -o "$run.time" \
    signoff sim "$config" "$bench" --corner "$corner" "$@" -j 1 --out "$run" > "$run.log" 2>&1
  echo "$index $bench $corner $* exit=$?" >> "$folder/runs.txt"' "$folder" "$root" "$config"

# table: user plus system CPU in minutes, peak resident memory in GB, wall minutes
printf '%-14s %-14s %-12s %8s %8s %8s\n' bench corner options cpu_min peak_gb wall_min > "$folder/costs.txt"
sort -n "$folder/runs.txt" | while read -r index bench corner rest; do
  options=$(echo "$rest" | sed 's/ *exit=.*//; s/--at //g; s/--samples /samples=/g; s/ /,/g')
  status=$(echo "$rest" | sed 's/.*exit=//')
  timing="$folder/$index-$bench-$corner.time"
  if [ -s "$timing" ]; then
    tail -1 "$timing" | awk -v b="$bench" -v c="$corner" -v o="${options:--}" -v s="$status" \
      '{printf "%-14s %-14s %-12s %8.2f %8.2f %8.2f exit=%s\n", b, c, o, ($1+$2)/60, $3/1048576, $4/60, s}'
  else
    printf '%-14s %-14s %-12s no timing, exit=%s\n' "$bench" "$corner" "${options:--}" "$status"
  fi
done >> "$folder/costs.txt"
cat "$folder/costs.txt"

# a run that signoff could not read, or that left no timing, makes the table incomplete
if grep -q -e 'no timing' -e 'exit=2$' "$folder/costs.txt"; then
  echo "bench_cost: some runs gave no cost" >&2
  exit 1
fi
