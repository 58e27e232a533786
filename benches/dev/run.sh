#!/bin/sh
# ==============================================================================
# run.sh : run one dev bench at one corner
# ==============================================================================

# usage: benches/dev/run.sh CORNER DECK  (from the repository root)
set -e
corner=$1
deck=$2
test -n "$corner" -a -f "$deck" || { echo "usage: $0 tt|ss|ff benches/dev/DECK.sp" >&2; exit 2; }
case $corner in tt|ss|ff) ;; *) echo "unknown corner $corner" >&2; exit 2 ;; esac

# Decks include corners/tt.spice relative to their run folder
folder=build/work/frontend/$corner
mkdir -p "$folder"
name=$(basename "$deck" .sp)
sed "s|corners/tt.spice|corners/$corner.spice|" "$deck" > "$folder/$name.sp"
printf 'set num_threads=1\n' > "$folder/.spiceinit"
cd "$folder"
SPICE_USERINIT_DIR=. ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -20 "$name.log" >&2; exit 1; }
if grep -Eiq '^(error|fatal)|error:|timestep too small|not available|invalid|failed|aborted' "$name.log"; then
    grep -Ei '^(error|fatal)|error:|timestep too small|not available|invalid|failed|aborted' "$name.log" >&2
    exit 1
fi
grep -E '^[a-z_0-9]+ = ' "$name.log" | sed "s/^/$corner /"
