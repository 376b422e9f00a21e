#!/bin/sh
# Deliberate test bug: the per-cell library of a listed miss is written again from its raw results, as
# an old committed file would stand, so merging must refuse it.
set -e
.venv/bin/python -m ufcellpower.cli write --library hd-plain --corner nominal-bench sky130_fd_sc_hd__inv_4
