#!/bin/sh
# Deliberate test bug: inv_4 is listed as a miss while its committed per-cell library still stands, as
# when a miss is listed and the old file is forgotten, so merging must refuse it.
set -e
test -f liberty/nominal-bench/hd-plain/sky130_fd_sc_hd__inv_4.lib
echo 'hd-plain,nominal-bench,sky130_fd_sc_hd__inv_4,refinement,5.00%,"a planted listing beside a committed file"' >> reports/misses.csv
