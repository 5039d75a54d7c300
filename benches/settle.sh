#!/bin/sh
# Power-up continuation for a deck in the current folder: runs the deck's circuit alone through a
# power-up transient, then writes settled.sp, the deck with the node voltages at the end as nodesets.
# The transient runs in a process of its own, so a try that stops with a time step too small can be
# followed by a tighter one; each try's log is kept as settle_N.log.
# usage: settle.sh STOP MAXSTEP FINESTEP
set -eu
[ $# -eq 3 ] || { echo "settle: usage: settle.sh STOP MAXSTEP FINESTEP" >&2; exit 1; }
stop=$1
step=$2
fine=$3

# the deck is the one file here with a control section, other than the copies this script writes
decks=$(grep -l '^\.endc' ./*.sp | grep -v -e '^./settle.sp$' -e '^./settled.sp$' || true)
[ "$(echo "$decks" | wc -w)" -eq 1 ] || { echo "settle: expected one deck here, found: $decks" >&2; exit 1; }

# tolerance and maximum step of each try
tries="1e-4:$step 1e-4:$fine 1e-5:$fine"
number=0
for try in $tries; do
    number=$((number + 1))
    reltol=${try%%:*}
    maxstep=${try#*:}
    rm -f settle.ic
    sed -e '/^\.control/,/^\.endc/d' -e '/^\.end$/d' "$decks" > settle.sp
    cat >> settle.sp <<DECK
.control
option reltol=$reltol
tran 0.5u $stop 0 $maxstep uic
wrnodev settle.ic
.endc
.end
DECK
    ngspice -b settle.sp > "settle_$number.log" 2>&1 || true
    if [ -s settle.ic ] && ! grep -Eqi '= *-?nan' settle.ic && ! grep -q 'Timestep too small' "settle_$number.log"; then
        sed -n 's/^\.ic /.nodeset /p' settle.ic > settle.nodeset
        sed "/^\.end\$/i .include settle.nodeset" "$decks" > settled.sp
        exit 0
    fi
done
echo "settle: every power-up transient failed, see settle_1.log to settle_$number.log" >&2
exit 1
