#!/usr/bin/env bash
# runs signoff whole on every configuration in signoff/, then prints the pending list and the times
set -u
signoff_command=${1:-signoff}
jobs=${2:-$(nproc)}
status=0
times=()

for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  start=$(date +%s)
  name=$(basename "$config" .toml)
  mkdir -p build
  "$signoff_command" run "$config" -j "$jobs" 2>&1 | tee "build/signoff-$name.log"
  result=${PIPESTATUS[0]}
  end=$(date +%s)
  times+=("$config: $((end - start)) s, exit $result")
  [ "$result" -eq 0 ] || status=1
done

echo
echo "pending (signoff/pending), printed whole:"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
echo
echo "wall time of each configuration:"
printf '%s\n' "${times[@]}"
echo
echo "lines of signoff's own output that name a failure, repeated here because a long log is cut:"
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  echo "$config:"
  found=$(grep -E 'FAIL|ERROR|fail|error' "build/signoff-$name.log" | head -60)
  echo "${found:-  (none)}"
done
exit $status
