#!/usr/bin/env bash
# Runs the block benches of benches/blocks at tt, slow and fast; logs go to build/blocks.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

for corner in "tt 27 typ 1.2" "ss 0 wcs 1.08" "ff 70 bcs 1.32"; do
    set -- $corner
    for bench in "$root"/benches/blocks/*.sp; do
        name="$(basename "$bench" .sp)"
        folder="$root/build/blocks/$name/$1"
        mkdir -p "$folder"
        {
            echo "set num_threads=1"
            for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $osdi"; done
        } > "$folder/.spiceinit"
        {
            echo ".lib $models/cornerMOSlv.lib mos_$1"
            echo ".lib $models/cornerRES.lib res_$3"
            echo ".lib $models/cornerCAP.lib cap_$3"
            echo ".temp $2"
            echo ".param vsup=$4"
        } > "$folder/models.inc"
        sed "s|\.\./\.\./circuits/|$root/circuits/|" "$bench" > "$folder/bench.sp"
        (cd "$folder" && ngspice -b bench.sp > bench.log 2>&1) || { echo "$name $1: ngspice failed, see $folder/bench.log" >&2; exit 1; }
        if grep -qE "^(Error|ERROR)|error:" "$folder/bench.log"; then
            echo "$name $1: errors in $folder/bench.log" >&2
            exit 1
        fi
        echo "== $name $1"
        grep -E "^[a-z0-9_]+ += " "$folder/bench.log"
    done
done
