#!/bin/sh
# usage: ./run.sh [bias|sweep|noise]
set -e

export PDK=ihp-sg13g2
export PDK_ROOT=/opt/pdk
here=$(cd "$(dirname "$0")" && pwd)
scratch=/tmp/vouch_review

run() {
    name=$1
    deck=$2
    folder=$(mktemp -d "$scratch/$name.XXXX")
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$folder/"
    cp "$here/$deck" "$folder/"
    [ -n "$3" ] && printf '%s\n' "$3" > "$folder/corner.inc"
    (cd "$folder" && ngspice -b "$deck" > ngspice.log 2>&1) || {
        echo "$name failed, see $folder/ngspice.log" >&2
        exit 1
    }
    echo "# $name in $folder"
    grep -E '^[A-Za-z0-9_.]+ = ' "$folder/ngspice.log" || true
    last=$folder
}

bias() {
    for corner in "tt 27" "ss 125" "ff 125" "ss -40" "ff -40"; do
        set -- $corner
        run "bias_$1_$2" bias.sp ".lib cornerMOShv.lib mos_$1
.temp $2"
    done
}

sweep() {
    run sweep_nmos sweep_nmos.sp
    python3 "$here/specific_current.py" "$last/sweep.dat" nmos 10 27 0.45 0.5 0.7 1 2 3 5 10
    run sweep_pmos sweep_pmos.sp
    python3 "$here/specific_current.py" "$last/sweep.dat" pmos 10 27 0.4 0.5 0.7 1 2 3 5 10
}

noise() {
    run noise noise.sp
}

mkdir -p "$scratch"
for probe in ${@:-bias sweep noise}; do
    $probe
done
