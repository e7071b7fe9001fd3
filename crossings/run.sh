#!/usr/bin/env bash
# Leaf benches at the crossings
set -euo pipefail

jobs=${1:-2}
config=crossings/crossings.toml
out=build/crossings
benches=(integrator_offset integrator_step integrator_loop second_integrator_loop startup
         clock_timing comparator_decision vcm_buffer_loop)
corners=(slow_cold fast_hot_low slow_cold_bcs fast_hot_wcs)

# check the configuration against the sign-off one
python3 crossings/check_config.py "$config" signoff/modulator.toml
rm -rf "$out"
mkdir -p "$out"

# run one bench at one crossing, one core each
# Each call goes on alone, so one that can't run leaves the others their results.
run_one() {
    local bench=$1 corner=$2
    local log=$out/$bench.$corner.log
    local status=0
    /usr/bin/time -f '%U %S' -o "$out/$bench.$corner.time" \
        signoff sim "$config" "$bench" --corner "$corner" --out "$out/$bench/$corner" -j 1 \
        >"$log" 2>&1 || status=$?
    local met missed unmeasured verdict
    met=$(grep -c '^row .*, met on' "$log" || true)
    missed=$(grep -c '^row .*, missed on' "$log" || true)
    unmeasured=$(grep -c '^row .*, not measured' "$log" || true)
    if [[ $status -gt 1 || $unmeasured -gt 0 || $met -eq 0 && $missed -eq 0 ]]; then
        verdict="not run"
    elif [[ $missed -gt 0 || $status -ne 0 ]]; then
        verdict="missed"
    else
        verdict="met"
    fi
    echo "$verdict" >"$out/$bench.$corner.verdict"
    echo "$bench at $corner: $verdict ($met met, $missed missed, $unmeasured not measured, exit $status)"
}
export -f run_one
export config out

# run the longest benches first to keep the cores busy
echo "Running ${#benches[@]} benches at ${#corners[@]} crossings on $jobs cores"
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"'

# add up the CPU time, ngspice and signoff together
echo
echo "CPU minutes (user and system, all processes of each call):"
total=0
for bench in "${benches[@]}"; do
    seconds=0
    for corner in "${corners[@]}"; do
        time_file=$out/$bench.$corner.time
        [[ -s $time_file ]] || { echo "no process time for $bench at $corner"; exit 1; }
        seconds=$(tail -n 1 "$time_file" | awk -v sum="$seconds" '{ print sum + $1 + $2 }')
    done
    total=$(awk -v sum="$total" -v add="$seconds" 'BEGIN { print sum + add }')
    awk -v name="$bench" -v s="$seconds" 'BEGIN { printf "  %-24s %6.1f\n", name, s/60 }'
done
awk -v s="$total" 'BEGIN { printf "  %-24s %6.1f\n", "total", s/60 }'

# fail on any run that missed a row or could not run
echo
failed=$(grep -L '^met$' "$out"/*.verdict || true)
if [[ -n $failed ]]; then
    echo "Crossings not met:"
    for file in $failed; do
        name=$(basename "$file" .verdict)
        echo "  $name: $(cat "$file"), see $out/$name.log"
    done
    exit 1
fi
echo "Every row met at every crossing"
