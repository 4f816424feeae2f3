#!/bin/sh
# remakes the raw files from the decks beside them
set -e
cd "$(dirname "$0")"
# the rc deck appends its second plot, so stale files are removed first
rm -f rc_lowpass.raw tee_3port.raw pad_noise.raw
for deck in rc_lowpass tee_3port pad_noise; do
    ngspice -b "$deck.sp" > /dev/null
    test -s "$deck.raw"
done
