#!/bin/sh
set -u

iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
out=${SIGNOFF_DIR:-build/seq_bench}
mkdir -p "$out" || exit 1

fail() {
    echo "seq bench: $1" >&2
    exit 1
}

command -v "$iverilog" >/dev/null 2>&1 || fail "$iverilog is not installed"
command -v "$vvp" >/dev/null 2>&1 || fail "$vvp is not installed"

"$iverilog" -g2012 -Wall -o "$out/eskora_seq_tb.vvp" \
    tests/seq/eskora_seq_tb.sv rtl/eskora_seq.sv rtl/eskora_ldo_model.sv || fail "the testbench does not compile"
"$iverilog" -g2012 -Wall -o "$out/eskora_seq_reset.vvp" \
    tests/seq/eskora_seq_reset.sv rtl/eskora_seq.sv || fail "the reset test does not compile"

"$vvp" -n "$out/eskora_seq_tb.vvp" > "$out/eskora_seq_tb.log" 2>&1
status=$?
cat "$out/eskora_seq_tb.log"
[ $status -eq 0 ] || fail "the testbench run ended with status $status"

"$vvp" -n "$out/eskora_seq_reset.vvp" > "$out/eskora_seq_reset.log" 2>&1
status=$?
cat "$out/eskora_seq_reset.log"
[ $status -eq 0 ] || fail "the reset test run ended with status $status"

# a run that printed its figures exits 0 even with failed checks, because the rows judge those.
# A missing figure is an error, so a bench that could not run never reads as zero.
for line in 'failures = [0-9][0-9]*' 'checks = [0-9][0-9]*'; do
    [ "$(grep -cx "$line" "$out/eskora_seq_tb.log")" -eq 1 ] || fail "no single '${line%% *}' line from the testbench"
done
[ "$(grep -cx 'reset_unknowns = [0-9][0-9]*' "$out/eskora_seq_reset.log")" -eq 1 ] || fail "no single 'reset_unknowns' line from the reset test"
exit 0
