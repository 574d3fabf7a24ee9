# ----------------------------------------------------------------------
# dband_core.tcl
# Magic layout of the D-band detector core
# ----------------------------------------------------------------------

source layout/core_placement.tcl

# C_in 10 um square (150 fF), collector-short halves 9.97 by 10 um
draw_core dband_core 10 10
quit -noprompt
