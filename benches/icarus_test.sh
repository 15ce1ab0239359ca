#!/bin/sh
# Icarus runner for the sequencer's logic tests

# icarus_test NAME FIGURE DONE_LINE WHAT
# Builds benches/NAME.sv with the RTL, runs it, prints its log, and prints FIGURE only when the
# log holds exactly one count of it and a line matching DONE_LINE (WHAT says what that means).
icarus_test() {
    name=$1
    figure_name=$2
    done_line=$3
    what=$4

    if [ -z "${SIGNOFF_DIR:-}" ] || [ ! -d "$SIGNOFF_DIR" ]; then
        echo "$name: SIGNOFF_DIR is not set to a folder" >&2
        exit 1
    fi
    vvp_file="$SIGNOFF_DIR/$name.vvp"
    log="$SIGNOFF_DIR/$name.log"
    rm -f "$vvp_file" "$log"

    # Build the testbench with the RTL
    echo "building $name.vvp"
    if ! iverilog -g2012 -Wall -o "$vvp_file" "benches/$name.sv" rtl/bpa_seq.sv \
            > "$SIGNOFF_DIR/iverilog.log" 2>&1; then
        cat "$SIGNOFF_DIR/iverilog.log" >&2
        echo "$name: iverilog failed" >&2
        exit 1
    fi

    # Run it
    echo "running $name.vvp"
    vvp -n "$vvp_file" > "$log" 2>&1
    status=$?
    grep -v "^$figure_name = " "$log"
    if [ "$status" -ne 0 ]; then
        echo "$name: vvp exited with $status" >&2
        exit 1
    fi

    # Accept exactly one count, after the whole test
    counts=$(grep -c "^$figure_name = " "$log")
    figure=$(sed -n "s/^$figure_name = \([0-9][0-9]*\)\$/\1/p" "$log")
    if [ "$counts" -ne 1 ] || [ -z "$figure" ] || ! grep -q "$done_line" "$log"; then
        echo "$name: the test did not finish $what with one count of $figure_name" >&2
        exit 1
    fi
    echo "$figure_name = $figure"
}
