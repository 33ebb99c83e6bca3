#!/bin/bash
# Compare whole-circuit settings with the tight run, outside CI (make tight)
#
#   benches/tight.sh OUT [--at NAME=VALUE ...]
#
# Lock at tt and ff_hot and decode at ff_hot with 52% duty, each at the settings in use
# changed by the --at arguments, and once at tolerance 1, reltol 1e-4 and 50 ps steps (the
# tight run). Each side is kept under OUT with a key of the circuits, the logic, the decks
# and the settings, and is run again only when the key changes; a second call while the
# tight runs are still going waits for them. benches/tight_compare.py then holds each run
# to the tight one on what the rows see.
set -u -o pipefail
out=$1
shift
settings=("$@")
config=build/tight.toml
name=run
for argument in "${settings[@]}"; do
    [ "$argument" = "--at" ] || name=${name}_$argument
done

key_of() {
    cat circuits/*.sp rtl/*.sv benches/harness.inc benches/lock.sp benches/decode.sp benches/decode.inc \
        benches/pattern.inc "$config" | sha256sum | cut -c1-16
}
key=$(key_of)

# Run one side (its folder, then signoff's --at arguments) unless its key is already there
run_side() {
    local folder=$1
    shift
    if [ "$(cat "$folder/done" 2>/dev/null)" = "$key" ]; then
        echo "$folder: kept from an earlier run with the same key"
        return 0
    fi
    if [ "$(cat "$folder/running" 2>/dev/null)" = "$key" ]; then
        echo "$folder: another call is running it, waiting (at most 6 hours)"
        for _ in $(seq 360); do
            [ "$(cat "$folder/done" 2>/dev/null)" = "$key" ] && return 0
            [ -f "$folder/running" ] || break
            sleep 60
        done
        [ "$(cat "$folder/done" 2>/dev/null)" = "$key" ] && return 0
        echo "$folder: the other call ended without a result"
        return 1
    fi
    rm -rf "$folder"
    mkdir -p "$folder"
    echo "$key" > "$folder/running"
    signoff sim "$config" lock --corner tt,ff_hot --samples 0 -j 2 "$@" --out "$folder/lock" > "$folder/lock.log" 2>&1 &
    local lock=$!
    signoff sim "$config" decode --corner ff_hot --samples 0 --at carrier_duty=0.52 --at data_start=30e-6 "$@" \
        --out "$folder/decode" > "$folder/decode.log" 2>&1 &
    local decode=$!
    local status=0
    wait $lock || status=1
    wait $decode || status=1
    rm -f "$folder/running"
    if [ $status = 0 ]; then
        echo "$key" > "$folder/done"
    else
        echo "$folder: a run failed, see $folder/lock.log and $folder/decode.log"
    fi
    return $status
}

# The one run folder that a glob names
one() {
    [ $# = 1 ] && [ -d "$1" ] || { echo "expected one run folder, found: $*" >&2; return 1; }
    echo "$1"
}

status=0
run_side "$out/tight" --at tight=1 &
tight=$!
run_side "$out/$name" "${settings[@]}" &
run=$!
wait $tight || status=1
wait $run || status=1

for corner in tt:1.8 ff_hot:1.89; do
    at=${corner%%:*}
    reference=$(one "$out"/tight/lock/spec/lock/"$at"_tight*) || { status=1; continue; }
    if [ ${#settings[@]} = 0 ]; then
        folder=$(one "$out/$name/lock/spec/lock/$at") || { status=1; continue; }
    else
        folder=$(one "$out/$name"/lock/spec/lock/"$at"_*) || { status=1; continue; }
    fi
    echo "== lock at $at: $folder against $reference"
    python3 benches/tight_compare.py lock --vdd "${corner##*:}" "$reference" "$folder" \
        --table "$folder/tight_compare.csv" || status=1
done
reference=$(one "$out"/tight/decode/spec/decode/ff_hot*) || status=1
folder=$(one "$out/$name"/decode/spec/decode/ff_hot*) || status=1
if [ $status = 0 ]; then
    echo "== decode at ff_hot, 52% duty: $folder against $reference"
    python3 benches/tight_compare.py decode "$reference" "$folder" || status=1
fi
exit $status
