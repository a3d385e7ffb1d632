#!/usr/bin/env bash
# Sign-off of every configuration at once
set -uo pipefail
signoff_cmd=${SIGNOFF:-signoff}
jobs=${SIGNOFF_JOBS:-5}
mkdir -p build

configs=$(ls signoff/*.toml | grep -v '\.limits\.toml$')
[ -n "$configs" ] || { echo "no configuration in signoff/"; exit 1; }

# Run them side by side, each line tagged with its configuration
for config in $configs; do
    name=$(basename "$config" .toml)
    echo "signoff run $config"
    ( "$signoff_cmd" run -j "$jobs" "$config" 2>&1 | sed -u "s/^/[$name] /"
      echo "${PIPESTATUS[0]}" > "build/signoff-$name.rc" ) &
done
wait

# Fail when any of them failed or left no status
status=0
for config in $configs; do
    name=$(basename "$config" .toml)
    rc=$(cat "build/signoff-$name.rc" 2>/dev/null || echo missing)
    echo "signoff run $config: exit $rc"
    [ "$rc" = 0 ] || status=1
done
exit $status
