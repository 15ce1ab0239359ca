#!/bin/sh
# bpa_seq power-up pass-through test in Icarus

set -u
. benches/icarus_test.sh
icarus_test seqwake wake_mismatches '^320 cases$' "all 320 cases"
