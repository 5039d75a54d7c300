#!/bin/sh
# Writes a copy of the deck in the current folder with the node voltages of IC_FILE as nodesets.
# usage: nodesets.sh IC_FILE OUT_DECK
set -eu
[ $# -eq 2 ] || { echo "nodesets: usage: nodesets.sh IC_FILE OUT_DECK" >&2; exit 1; }
[ -s "$1" ] || { echo "nodesets: $1 is missing or empty" >&2; exit 1; }

# the deck is the one file here with a control section, other than the copy
decks=$(grep -l '^\.endc' ./*.sp | grep -vx "./$2" || true)
[ "$(echo "$decks" | wc -w)" -eq 1 ] || { echo "nodesets: expected one deck here, found: $decks" >&2; exit 1; }

sed -n 's/^\.ic /.nodeset /p' "$1" > "$1.nodeset"
[ -s "$1.nodeset" ] || { echo "nodesets: no node voltages in $1" >&2; exit 1; }
sed "/^\.end\$/i .include $1.nodeset" "$decks" > "$2"
grep -q "^\.include $1.nodeset\$" "$2" || { echo "nodesets: the deck has no .end line" >&2; exit 1; }
