#!/usr/bin/env bash
# The whole transistor loop at every corner and reference of the lock rows, and the bypass run,
# JOBS at a time (four by default). Each run prints the same figures as the CI benches.
set -uo pipefail
out=${1:-build/loop-corners}
mkdir -p "$out"

# RUNS
jobs=("loop tt 125e6" "loop tt 122e6" "loop tt 128e6" "loop ss 122e6" "loop ss 128e6"
      "loop ff 122e6" "loop ff 128e6" "bypass tt 125e6")

run() {
  local bench=$1 corner=$2 fref=$3
  local name=${bench}_${corner}_${fref}
  local at=()
  [ "$bench" = loop ] && at=(--at "fref=$fref")
  LOOP_WHOLE=1 /usr/bin/time -f "cpu_s = %U" signoff sim benches/loop_whole.toml "$bench" --corner "$corner" "${at[@]}" \
    --out "$out/$name" > "$out/$name.log" 2>&1
  echo "$name exit $?"
}
export -f run
export out

printf '%s\n' "${jobs[@]}" | xargs -P "${JOBS:-4}" -L 1 bash -c 'run $0 $1 $2'

# SUMMARY
status=0
for log in "$out"/*.log; do
  echo "== $(basename "$log" .log)"
  grep -E '^(loop|bypass) |^row |cpu_s' "$log" || { echo "no figures"; status=1; }
done
exit $status
