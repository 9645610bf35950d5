#!/bin/sh
set -u

name=$1
copy=build/studies/$name
log=build/studies/$name.log

rm -rf "$copy" "$log"
mkdir -p "$copy" || exit 1
tar -cf - --exclude=./build --exclude=./.git --exclude=./.pytest_cache --exclude='*.egg-info' . |
    tar -xf - -C "$copy" || exit 1
if [ -f "studies/$name.patch" ]; then
    patch -d "$copy" -p1 --quiet --forward --no-backup-if-mismatch < "studies/$name.patch" || exit 1
fi
(cd "$copy" && make --no-print-directory model) > "$copy/model.log" 2>&1 || { cat "$copy/model.log"; exit 1; }

# signoff sim exits 1 for a missed row as well, so each run is judged by its figure
status=0
for run in "studies/two_tone.toml two_tone iip3_dbm" "signoff/lna.toml model iip3_dbm"; do
    set -- $run
    output=$copy/build/sim.$2.out
    echo "\$ signoff sim $1 $2 --corner tt --schematic -j 2" >> "$log"
    (cd "$copy" && signoff sim "$1" "$2" --corner tt --schematic -j 2) > "$output" 2>&1
    code=$?
    cat "$output" >> "$log"
    if [ "$code" -gt 1 ] || ! grep -q "^$2 tt: .*$3=-*[0-9]" "$output"; then
        echo "study $name: $2 run failed, exit $code" | tee -a "$log"
        status=1
    fi
done
[ $status -eq 0 ] || exit 1

# the check's verdict is the study's result, so only a check that printed none fails the target
python3 studies/two_tone.py "$copy/build/signoff/two_tone.sim.two_tone/spec/values.csv" \
    "$copy/build/signoff/lna.sim.model/spec/values.csv" > "$copy/build/two_tone.check" 2>&1
cat "$copy/build/two_tone.check" >> "$log"
grep -q "^pass\|^miss" "$copy/build/two_tone.check" || { cat "$copy/build/two_tone.check"; exit 1; }
grep "^two_tone tt\|^model tt\|^pass\|^miss\|^iip3" "$log"
exit 0
