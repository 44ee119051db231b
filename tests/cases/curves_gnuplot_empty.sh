#!/bin/sh
# ----------------------------------------------------------------------------
# curves_gnuplot_empty.sh    A gnuplot that leaves every picture empty
# ----------------------------------------------------------------------------

sed -n "s/^set output '\(.*\)'$/\1/p" "$1" | while IFS= read -r png; do
    : > "$png"
done
