#!/usr/bin/env bash
# Write a .spiceinit into run folder $1: the kit's own, with the kit path filled in
# (ngspice does not expand $PDK_ROOT inside osdi lines) and one thread per ngspice run.
set -eu
. "$(dirname "$0")/../config/kit.sh"
dir="$1"; mkdir -p "$dir"
sed -e "s|\$PDK_ROOT/\$PDK|$KIT|g" -e "s|\$PDK_ROOT/ihp-sg13g2|$KIT|g" \
    "$KIT/libs.tech/ngspice/.spiceinit" > "$dir/.spiceinit"
echo "set num_threads=1" >> "$dir/.spiceinit"
