#!/usr/bin/env bash
# Sign-off of every configuration
set -u
cd "$(dirname "$0")/.."
mkdir -p build

# Run the configurations one after another, each with every core. Side by
# side, with the I/Q pair at the lowest priority, the pair's runs were starved
# on a machine about three times slower per thread than the one that made the
# README's earlier times, and hit the sign-off's wall-clock time-out (note on
# the CI time-out on a slower machine).
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  echo "== signoff run $config started $(date -u +%H:%M:%S), log build/signoff_$name.log"
  signoff run "$config" 2>&1 | tee "build/signoff_$name.log"
  code=${PIPESTATUS[0]}
  if [ "$code" != 0 ]; then
    echo "signoff run $config exited $code"
    status=1
  fi
done
echo "== finished $(date -u +%H:%M:%S)"

echo "== open items (signoff/pending)"
cat signoff/pending
exit $status
