#!/bin/sh
# ----------------------------------------------------------------------------
# curves_gnuplot_fails.sh    A gnuplot that stops on an error
# ----------------------------------------------------------------------------

echo "stopped on purpose" >&2
exit 1
