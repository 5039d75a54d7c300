#!/bin/sh
# Operating point of the circuit in the deck in the current folder without its XSPICE parts, in an
# ngspice process of its own, from the node voltages of IC_FILE as nodesets. Each NET that those
# parts drove is held at 0 V. Writes NAME.sp, NAME.log and NAME.raw with every node voltage.
# usage: final_op.sh IC_FILE NAME [NET ...]
set -eu
[ $# -ge 2 ] || { echo "final_op: usage: final_op.sh IC_FILE NAME [NET ...]" >&2; exit 1; }
ic=$1
name=$2
shift 2
rm -f "$name.raw"
[ -s "$ic" ] || { echo "final_op: $ic is missing or empty" >&2; exit 1; }

# the deck is the one file here with a control section, other than the copy
decks=$(grep -l '^\.endc' ./*.sp | grep -vx "./$name.sp" || true)
[ "$(echo "$decks" | wc -w)" -eq 1 ] || { echo "final_op: expected one deck here, found: $decks" >&2; exit 1; }

# netlist without the control section, the XSPICE instances and their continuation lines
awk '
    { line = tolower($0) }
    line ~ /^\.control/ { control = 1 }
    control { if (line ~ /^\.endc/) control = 0; next }
    line ~ /^[ \t]*(\*|$)/ { print; next }
    line ~ /^\+/ { if (!dropped) print; next }
    { dropped = line ~ /^a/ }
    dropped || line ~ /^\.end[ \t]*$/ { next }
    { print }
' "$decks" > "$name.sp"
for net in "$@"; do
    echo "vheld_$net $net 0 0" >> "$name.sp"
done

# the resistors' thermal nodes are left out of the nodesets
sed -n 's/^\.ic /.nodeset /p' "$ic" | grep -v '\.dt) *=' > "$name.nodeset" || true
[ -s "$name.nodeset" ] || { echo "final_op: no node voltages in $ic" >&2; exit 1; }

# a node behind hundreds of megohms needs an abstol far below the default to settle within 0.1 mV
cat >> "$name.sp" <<DECK
.include $name.nodeset
.option abstol=1e-14
.control
op
write $name.raw
.endc
.end
DECK

ngspice -b "$name.sp" > "$name.log" 2>&1 || { echo "final_op: ngspice failed, see $name.log" >&2; exit 1; }
[ -s "$name.raw" ] || { echo "final_op: no operating point, see $name.log" >&2; exit 1; }
