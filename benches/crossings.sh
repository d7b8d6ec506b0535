#!/usr/bin/env bash
# Each block's shortest bench once at every crossing of benches/crossings.toml, two runs at a time.
set -uo pipefail
out=${1:-build/crossings}
mkdir -p "$out"

# RUNS
jobs=()
for corner in slow_cold fast_hot_low slow_passives_low fast_passives_high; do
  for bench in vco amplitude divider ldo detect startup; do
    jobs+=("$bench $corner")
  done
  jobs+=("pump $corner 0.5" "pump $corner 1.3")
done

run() {
  local bench=$1 corner=$2 vctrl=${3:-}
  local name=${bench}_${corner}${vctrl:+_$vctrl}
  local extra=()
  [ -n "$vctrl" ] && extra=(--at "vctrl=$vctrl")
  /usr/bin/time -f "cpu_s = %U" signoff sim benches/crossings.toml "$bench" --corner "$corner" "${extra[@]}" \
    --out "$out/$name" > "$out/$name.log" 2>&1
  echo "$name exit $?"
}
export -f run
export out

printf '%s\n' "${jobs[@]}" | xargs -P 2 -L 1 bash -c 'run $0 $1 $2'

# SUMMARY
status=0
for log in "$out"/*.log; do
  echo "== $(basename "$log" .log)"
  grep -E '^(vco|amplitude|pump|divider|ldo|detect|startup) |cpu_s' "$log" || { echo "no figures"; status=1; }
done
exit $status
