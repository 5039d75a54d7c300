#!/bin/sh
# Transient of the deck in the current folder from all nodes at 0 V, in an ngspice process of its
# own, so that a try that stops with a time step too small can be followed by a tighter one. Writes
# NAME.raw with the vectors given; each try's log is kept as NAME_N.log.
# usage: transient.sh NAME STOP MAXSTEP FINESTEP VECTOR...
set -eu
[ $# -ge 5 ] || { echo "transient: usage: transient.sh NAME STOP MAXSTEP FINESTEP VECTOR..." >&2; exit 1; }
name=$1
stop=$2
step=$3
fine=$4
shift 4

# the deck is the one file here with a control section, other than the copies this script writes
decks=$(grep -l '^\.endc' ./*.sp | grep -vx "./$name.sp" || true)
[ "$(echo "$decks" | wc -w)" -eq 1 ] || { echo "transient: expected one deck here, found: $decks" >&2; exit 1; }

# tolerance and maximum step of each try
tries="1e-4:$step 1e-4:$fine 1e-5:$fine"
number=0
for try in $tries; do
    number=$((number + 1))
    reltol=${try%%:*}
    maxstep=${try#*:}
    rm -f "$name.raw"
    sed -e '/^\.control/,/^\.endc/d' -e '/^\.end$/d' "$decks" > "$name.sp"
    cat >> "$name.sp" <<DECK
.control
option reltol=$reltol
tran 0.1u $stop 0 $maxstep uic
write $name.raw $*
.endc
.end
DECK
    ngspice -b "$name.sp" > "${name}_$number.log" 2>&1 || true
    if [ -s "$name.raw" ] && ! grep -q 'Timestep too small' "${name}_$number.log"; then
        exit 0
    fi
done
echo "transient: every try failed, see ${name}_1.log to ${name}_$number.log" >&2
exit 1
