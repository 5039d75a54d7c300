#!/bin/sh
# Writes a copy of settled.sp whose operating point starts from the node voltages in IC_FILE,
# optionally at another temperature and VIN. The trim latches' nodesets follow the deck's trim
# parameter, so that alterparam trim and reset move the code without a latch held in its old state;
# the dac's own nodes and the trim inputs get none.
# usage: test_point.sh IC_FILE OUT_DECK [TEMP [VIN]]
set -eu
[ $# -ge 2 ] && [ $# -le 4 ] || { echo "test_point: usage: test_point.sh IC_FILE OUT_DECK [TEMP [VIN]]" >&2; exit 1; }
[ -s "$1" ] || { echo "test_point: $1 is missing or empty" >&2; exit 1; }
[ -s settled.sp ] || { echo "test_point: no settled.sp here" >&2; exit 1; }

nodesets=$1.nodeset
sed -n 's/^\.ic /.nodeset /p' "$1" \
    | grep -v -e '(xdut\.trim[0-9]b*_h)' -e '(xdut\.xdiv\.[mn][0-9])' -e '(xdut\.xdiv\.foot)' \
        -e '(trim[0-9]_source)' -e '(trim[0-9])' -e '(xdut\.xshift\.xtrim[0-9]\.inb)' -e '(dac_code)' \
    > "$nodesets"
[ -s "$nodesets" ] || { echo "test_point: no node voltages in $1" >&2; exit 1; }
code='(range > 0.5 ? 63 - trim : 63 - 2*trim)'
for bit in 0 1 2 3 4 5 6; do
    level="(floor(($code + 0.5)/2^$bit) - 2*floor(($code + 0.5)/2^($bit + 1)))"
    echo ".nodeset v(xdut.trim${bit}_h) = {vdd*$level}" >> "$nodesets"
    echo ".nodeset v(xdut.trim${bit}b_h) = {vdd*(1 - $level)}" >> "$nodesets"
done

sed -e "s/^\.include settle\.nodeset\$/.include $nodesets/" settled.sp > "$2"
grep -qx ".include $nodesets" "$2" || { echo "test_point: settled.sp does not include settle.nodeset" >&2; exit 1; }
if [ $# -ge 3 ]; then
    sed -i "/^\.temp /s/.*/.temp $3/" "$2"
    grep -qx ".temp $3" "$2" || { echo "test_point: settled.sp has no .temp line" >&2; exit 1; }
fi

# the last .param wins, so this one overrides the corner's supply
if [ $# -eq 4 ]; then
    sed -i "/^\.end\$/i .param vdd=$4" "$2"
    grep -qx ".param vdd=$4" "$2" || { echo "test_point: settled.sp has no .end line" >&2; exit 1; }
fi
