#!/usr/bin/env bash
# Runs every configuration given at once and prints their logs in the given order.
set -u
first=$1
mkdir -p build/logs

# The first configuration holds the longest chain of benches, so the others run at a lower
# priority and take the cores that it leaves idle.
declare -A pid
for config in "$@"; do
  name=$(basename "$config" .toml)
  if [ "$config" = "$first" ]; then
    signoff run "$config" > "build/logs/$name.log" 2>&1 &
  else
    nice -n 10 signoff run "$config" > "build/logs/$name.log" 2>&1 &
  fi
  pid[$config]=$!
done

status=0
for config in "$@"; do
  name=$(basename "$config" .toml)
  wait "${pid[$config]}" || status=1
  cat "build/logs/$name.log"
done
exit $status
