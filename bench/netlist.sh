#!/bin/sh
set -eu

if [ $# -ne 2 ]; then
    echo "usage: bench/netlist.sh SCHEMATIC OUTPUT" >&2
    exit 2
fi
schematic=$1
output=$2
cell=$(basename "$schematic" .sch)

rm -f "$output"
if [ ! -f "$schematic" ]; then
    echo "netlist.sh: no schematic $schematic" >&2
    exit 1
fi
: "${PDK_ROOT:?netlist.sh: set PDK_ROOT to the folder that holds ihp-sg13g2}"
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
if [ ! -f "$rcfile" ]; then
    echo "netlist.sh: no $rcfile" >&2
    exit 1
fi

# The kit's xschemrc takes the kit name from PDK, which this machine's
# environment sets to another kit; without this it sources missing files.
export PDK=ihp-sg13g2

# Some xschem runs exit 1 without a netlist when HOME has no .xschem folder.
mkdir -p "$HOME/.xschem"

output_dir=$(dirname "$output")
mkdir -p "$output_dir"
output_dir=$(cd "$output_dir" && pwd)
schematic=$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")
log=$(mktemp)
trap 'rm -f "$log"' EXIT

fail() {
    echo "netlist.sh: $1" >&2
    tail -n 20 "$log" >&2
    rm -f "$output"
    exit 1
}

# run xschem
status=0
xschem -n -s -x -q -r \
    --rcfile "$rcfile" \
    --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(dirname "$schematic")" \
    -o "$output_dir" -N "$(basename "$output")" \
    "$schematic" >"$log" 2>&1 || status=$?
[ "$status" -eq 0 ] || fail "xschem exited $status on $schematic"

# xschem may exit 0 after a failure
[ -s "$output" ] || fail "xschem wrote no $output"
grep -Eq "^\.subckt $cell( |\$)" "$output" || fail "no .subckt $cell line in $output"
grep -q '^\.ends' "$output" || fail "no .ends line in $output"
! grep -q 'IS MISSING' "$output" || fail "missing symbols in $output"
awk '/^\.subckt/ {inside = 1; next} /^\.ends/ {inside = 0} inside && !/^\*/ && NF {found = 1} END {exit !found}' "$output" \
    || fail "no devices in $output"
