#!/usr/bin/env bash
# Sign-off of every configuration
set -u
cd "$(dirname "$0")/.."

mkdir -p build
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "== signoff run $config"
  signoff run "$config" 2>&1 | tee "build/signoff_$(basename "$config" .toml).log"
  code=${PIPESTATUS[0]}
  if [ "$code" -ne 0 ]; then
    echo "signoff run $config exited $code"
    status=1
  fi
done

echo "== open items (signoff/pending)"
cat signoff/pending
exit $status
