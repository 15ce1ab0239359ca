#!/bin/sh
# bpa_seq reset test in Icarus

set -u
. benches/icarus_test.sh
icarus_test seqreset unknown_outputs '^[1-9][0-9]* clocks counted after reset$' "a full run"
