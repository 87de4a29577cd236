#!/bin/sh
# stands in for ngspice: prints the log named by TRUTH_LOG and exits with TRUTH_STATUS
cat "$TRUTH_LOG"
exit "${TRUTH_STATUS:-0}"
