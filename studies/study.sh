#!/bin/sh
set -u

strict=
netlist=--schematic
layout=
while :; do
    case $1 in
        --strict) strict=$(echo "$2" | tr , ' '); shift ;;
        --extracted) netlist= ;;
        --layout) netlist= layout=1 ;;
        *) break ;;
    esac
    shift
done
name=$1
bench=$2
corners=$3
figures=$4
shift 4

copy=build/studies/$name
log=build/studies/$name.$bench.log

# patched copy
rm -rf "$copy" "$log"
mkdir -p "$copy" || exit 1
tar -cf - --exclude=./build --exclude=./.git --exclude=./.pytest_cache --exclude='*.egg-info' . |
    tar -xf - -C "$copy" || exit 1
patch -d "$copy" -p1 --quiet --forward --no-backup-if-mismatch < "studies/$name.patch" || exit 1

# the drawn leaves, for a study on the extracted netlist, drawn again in the
# copy when the patch changes a layout script
if [ -n "$layout" ]; then
    (cd "$copy" && make --no-print-directory layout) > "$copy/layout.log" 2>&1 || { cat "$copy/layout.log"; exit 1; }
elif [ -z "$netlist" ]; then
    mkdir -p "$copy/build/layout" || exit 1
    cp build/layout/*.gds "$copy/build/layout/" || exit 1
fi

# the model for the sign-off's model bench, compiled from the copy
(cd "$copy" && make --no-print-directory model) > "$copy/model.log" 2>&1 || { cat "$copy/model.log"; exit 1; }

# one run of signoff sim a corner
status=0
for corner in $(echo "$corners" | tr , ' '); do
    output=$copy/build/sim.$corner.out
    mkdir -p "$copy/build"
    echo "\$ signoff sim signoff/lna.toml $bench -j 2 --corner $corner $netlist $*" >> "$log"
    (cd "$copy" && signoff sim signoff/lna.toml "$bench" -j 2 --corner "$corner" $netlist "$@") > "$output" 2>&1
    code=$?
    cat "$output" >> "$log"

    # signoff sim exits 1 for a failed row and for a failed run alike, so every
    # line of runs is read back for its figures
    runs=$(grep -c "^$bench $corner[ :]" "$output")
    missing=0
    for figure in $(echo "$figures" | tr , ' '); do
        count=$(grep "^$bench $corner[ :]" "$output" | grep -c "[:,] $figure=-*[0-9]")
        missing=$((missing + runs - count))
    done

    # a study's variant is expected to fail rows, so only the rows that --strict
    # names fail it
    guarded=0
    for row in $strict; do
        guarded=$((guarded + $(grep -c "^row $row[a-z0-9_]*, missed" "$output")))
    done
    if [ "$code" -gt 1 ]; then
        verdict="FAIL, signoff sim could not run"
        status=1
    elif [ "$runs" -eq 0 ] || [ "$missing" -gt 0 ]; then
        verdict="FAIL, a run printed no figures"
        status=1
    elif [ "$guarded" -gt 0 ]; then
        verdict="FAIL, a row of $strict failed"
        status=1
    elif [ "$code" -eq 1 ]; then
        verdict="rows failed, every run printed $figures"
    else
        verdict="every row met"
    fi
    echo "study $name at $corner: exit $code, $runs runs, $verdict" | tee -a "$log"
    echo >> "$log"
done

exit $status
