#!/bin/sh
# bpa_seq reset test in Icarus

set -u

if [ -z "${SIGNOFF_DIR:-}" ] || [ ! -d "$SIGNOFF_DIR" ]; then
    echo "seqreset: SIGNOFF_DIR is not set to a folder" >&2
    exit 1
fi
vvp_file="$SIGNOFF_DIR/seqreset.vvp"
log="$SIGNOFF_DIR/seqreset.log"
rm -f "$vvp_file" "$log"

# Build the testbench with the RTL
echo "building seqreset.vvp"
if ! iverilog -g2012 -Wall -o "$vvp_file" benches/seqreset.sv rtl/bpa_seq.sv \
        > "$SIGNOFF_DIR/iverilog.log" 2>&1; then
    cat "$SIGNOFF_DIR/iverilog.log" >&2
    echo "seqreset: iverilog failed" >&2
    exit 1
fi

# Run it
echo "running seqreset.vvp"
vvp -n "$vvp_file" > "$log" 2>&1
status=$?
grep -v '^unknown_outputs = ' "$log"
if [ "$status" -ne 0 ]; then
    echo "seqreset: vvp exited with $status" >&2
    exit 1
fi

# Accept exactly one count, after a full run
counts=$(grep -c '^unknown_outputs = ' "$log")
figure=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
clocks=$(sed -n 's/^\([0-9][0-9]*\) clocks counted after reset$/\1/p' "$log")
if [ "$counts" -ne 1 ] || [ -z "$figure" ] || [ -z "$clocks" ] || [ "$clocks" -eq 0 ]; then
    echo "seqreset: the test did not finish with one count of unknown outputs" >&2
    exit 1
fi
echo "unknown_outputs = $figure"
