#!/bin/sh
# ----------------------------------------------------------------------------
# curves_gnuplot_text.sh    A gnuplot that writes text in place of pictures
# ----------------------------------------------------------------------------

sed -n "s/^set output '\(.*\)'$/\1/p" "$1" | while IFS= read -r png; do
    echo "no picture" > "$png"
done
