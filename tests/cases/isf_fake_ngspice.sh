#!/bin/sh
# Stand-in for ngspice in the ISF tests
# Called as `ngspice -b -o LOG DECK`. FAKE_NGSPICE picks what it does: "aborted"
# writes an aborted run's log and exits 0, "truncated" and "garbled" write the deck's
# wrdata file cut short or with a bad number.
here=$(dirname "$(readlink -f "$0")")
log="$3"
deck="$4"
file=$(sed -n 's/^wrdata \([^ ]*\) .*/\1/p' "$deck" | head -n 1)
case "$FAKE_NGSPICE" in
aborted)
    cat "$here/isf_log_aborted.txt" > "$log"
    ;;
truncated)
    cat "$here/isf_log_good.txt" > "$log"
    head -c 700 "$here/isf_wrdata_good.txt" > "$file"
    ;;
garbled)
    cat "$here/isf_log_good.txt" > "$log"
    cat "$here/isf_wrdata_garbled.txt" > "$file"
    ;;
*)
    echo "FAKE_NGSPICE is not set" > "$log"
    exit 3
    ;;
esac
exit 0
