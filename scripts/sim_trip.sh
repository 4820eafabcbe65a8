#!/usr/bin/env bash
# Trip point of the core at typical, without mismatch, with each decision printed as it is made
set -euo pipefail

out=build/signoff/baftrip.sim.trip
log=$out/spec/trip/tt/run.log
rm -rf "$out"

signoff sim signoff/baftrip.toml trip --corner tt --samples 0 > build/sim_trip.log 2>&1 &
sim=$!

# Follow the deck's log while the simulation runs
shown=0
while kill -0 "$sim" 2> /dev/null; do
  sleep 2
  if [ -f "$log" ]; then
    lines=$(grep -c '^bisection' "$log" || true)
    if [ "$lines" -gt "$shown" ]; then
      grep '^bisection' "$log" | sed -n "$((shown + 1)),${lines}p" | \
        awk '{ printf "decision %s at a held rail of %.4f V: %s\n", $2, $4, ($6 == 1 ? "high" : "low") }'
      shown=$lines
    fi
  fi
done

status=0
wait "$sim" || status=$?
if [ "$status" -ne 0 ]; then
  cat build/sim_trip.log >&2
  exit "$status"
fi
python3 -m baftrip.measure trip "$out/spec/trip/tt/trip.dat"
