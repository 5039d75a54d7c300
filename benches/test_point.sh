#!/bin/sh
# Writes a copy of settled.sp whose operating point starts from the node voltages in IC_FILE, at
# another temperature, VIN or trim code where one is given. The trim latches' nodesets follow the
# copy's trim code, so that no latch is held in another state than its input sets, and the trim
# inputs get none. The dac's own nodes keep theirs from IC_FILE even at another code: without them
# Newton failed and fell back to gmin stepping at ss_cold, even at the code of IC_FILE.
# usage: test_point.sh IC_FILE OUT_DECK [temp=T] [vin=V] [trim=CODE]
set -eu
usage() { echo "test_point: usage: test_point.sh IC_FILE OUT_DECK [temp=T] [vin=V] [trim=CODE]" >&2; exit 1; }
[ $# -ge 2 ] || usage
ic=$1
out=$2
shift 2
[ -s "$ic" ] || { echo "test_point: $ic is missing or empty" >&2; exit 1; }
[ -s settled.sp ] || { echo "test_point: no settled.sp here" >&2; exit 1; }

nodesets=$out.nodeset
sed -n 's/^\.ic /.nodeset /p' "$ic" \
    | grep -v -e '(xdut\.trim[0-9]b*_h)' -e '(trim[0-9]_source)' -e '(trim[0-9])' \
        -e '(xdut\.xshift\.xtrim[0-9]\.inb)' -e '(dac_code)' \
    > "$nodesets"
[ -s "$nodesets" ] || { echo "test_point: no node voltages in $ic" >&2; exit 1; }
code='(range > 0.5 ? 63 - trim : 63 - 2*trim)'
for bit in 0 1 2 3 4 5 6; do
    level="(floor(($code + 0.5)/2^$bit) - 2*floor(($code + 0.5)/2^($bit + 1)))"
    echo ".nodeset v(xdut.trim${bit}_h) = {vdd*$level}" >> "$nodesets"
    echo ".nodeset v(xdut.trim${bit}b_h) = {vdd*(1 - $level)}" >> "$nodesets"
done

sed -e "s/^\.include settle\.nodeset\$/.include $nodesets/" settled.sp > "$out"
grep -qx ".include $nodesets" "$out" || { echo "test_point: settled.sp does not include settle.nodeset" >&2; exit 1; }

# the last .param wins, so these override the corner's supply and the deck's code
for setting in "$@"; do
    value=${setting#*=}
    case $setting in
        temp=*) sed -i "/^\.temp /s/.*/.temp $value/" "$out"; line=".temp $value" ;;
        vin=*) sed -i "/^\.end\$/i .param vdd=$value" "$out"; line=".param vdd=$value" ;;
        trim=*) sed -i "/^\.end\$/i .param trim=$value" "$out"; line=".param trim=$value" ;;
        *) usage ;;
    esac
    grep -qx -- "$line" "$out" || { echo "test_point: could not set $setting in $out" >&2; exit 1; }
done
