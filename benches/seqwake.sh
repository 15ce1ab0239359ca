#!/bin/sh
# bpa_seq power-up pass-through test in Icarus

set -u

if [ -z "${SIGNOFF_DIR:-}" ] || [ ! -d "$SIGNOFF_DIR" ]; then
    echo "seqwake: SIGNOFF_DIR is not set to a folder" >&2
    exit 1
fi
vvp_file="$SIGNOFF_DIR/seqwake.vvp"
log="$SIGNOFF_DIR/seqwake.log"
rm -f "$vvp_file" "$log"

# Build the testbench with the RTL
echo "building seqwake.vvp"
if ! iverilog -g2012 -Wall -o "$vvp_file" benches/seqwake.sv rtl/bpa_seq.sv \
        > "$SIGNOFF_DIR/iverilog.log" 2>&1; then
    cat "$SIGNOFF_DIR/iverilog.log" >&2
    echo "seqwake: iverilog failed" >&2
    exit 1
fi

# Run it
echo "running seqwake.vvp"
vvp -n "$vvp_file" > "$log" 2>&1
status=$?
grep -v '^wake_mismatches = ' "$log"
if [ "$status" -ne 0 ]; then
    echo "seqwake: vvp exited with $status" >&2
    exit 1
fi

# Accept exactly one count, after every case ran
counts=$(grep -c '^wake_mismatches = ' "$log")
figure=$(sed -n 's/^wake_mismatches = \([0-9][0-9]*\)$/\1/p' "$log")
cases=$(sed -n 's/^\([0-9][0-9]*\) cases$/\1/p' "$log")
if [ "$counts" -ne 1 ] || [ -z "$figure" ] || [ "${cases:-0}" -ne 320 ]; then
    echo "seqwake: the test did not finish all 320 cases with one count of mismatches" >&2
    exit 1
fi
echo "wake_mismatches = $figure"
