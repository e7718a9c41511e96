#!/usr/bin/env bash
# Sign-off of every configuration
set -u
cd "$(dirname "$0")/.."

mkdir -p build
rm -f build/signoff_*.status
configs=()
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  configs+=("$config")
done

# Run the configurations side by side, with the I/Q pair at the lowest
# priority. Run at equal priority the two oversubscribed the cores and the
# whole took 32.5 minutes, while the pair at low priority only fills the cores
# that the single mixer's long system runs and faults leave idle.
for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  priority=0
  case "$name" in majorband_iq) priority=19 ;; esac
  echo "== signoff run $config started $(date -u +%H:%M:%S) at niceness $priority, log build/signoff_$name.log"
  ( nice -n "$priority" signoff run "$config" > "build/signoff_$name.log" 2>&1; echo $? > "build/signoff_$name.status" ) &
done
wait

status=0
for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  echo "== signoff run $config"
  cat "build/signoff_$name.log"
  code=$(cat "build/signoff_$name.status" 2>/dev/null || echo missing)
  if [ "$code" != 0 ]; then
    echo "signoff run $config exited $code"
    status=1
  fi
done
echo "== finished $(date -u +%H:%M:%S)"

echo "== open items (signoff/pending)"
cat signoff/pending
exit $status
