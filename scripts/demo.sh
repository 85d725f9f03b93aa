#!/usr/bin/env bash
# Conversion gain demonstration at the typical corner
set -u
cd "$(dirname "$0")/.."
run=build/signoff/felspar_mix.sim.conv/spec/conv/tt
log=build/demo/conv.log
mkdir -p build/demo
rm -f "$run/command.log"

# run the whole circuit in the background and report while it runs
echo "demo: simulating the whole circuit at tt, 1.64 us from enable beside 0.88 us from a settled start, one core each (about 6 minutes)"
signoff sim signoff/felspar_mix.toml conv --corner tt > "$log" 2>&1 &
job=$!
start=$SECONDS
while kill -0 "$job" 2>/dev/null; do
    sleep 5
    elapsed=$(( SECONDS - start ))
    if (( elapsed % 60 < 5 )); then
        echo "demo: $(( elapsed / 60 )) min elapsed"
    fi
done
wait "$job"
status=$?
cat "$log"

# A missed row still leaves its figures, while a failed simulation leaves none.
if ! grep -q '^gain_db = ' "$run/command.log" 2>/dev/null; then
    echo "demo: the conv simulation failed (signoff sim exit status $status), see the logs under $run" >&2
    exit 1
fi
grep -E '^(gain_db|gain_large_db|drop_db|a1_run|a2_run) = ' "$run/command.log" | sed 's/^/demo: /'
python3 -m felspar.plot "$run" doc/conv_tt.png
