#!/bin/sh
# stands in for ngspice -b DECK: copies RIPPLE_WAVE, if set, to the deck's wrdata file and exits
# with RIPPLE_STATUS
data=$(sed -n 's/^wrdata \([^ ]*\) .*/\1/p' "$2")
if [ -n "$RIPPLE_WAVE" ]; then
    cp "$RIPPLE_WAVE" "$data"
fi
exit "${RIPPLE_STATUS:-0}"
