# ----------------------------------------------------------------------
# radiometer_core.tcl
# Magic layout of the W-band detector core
# ----------------------------------------------------------------------

source layout/core_placement.tcl

# C_in 10.65 um square (170 fF), collector-short halves 9.97 by 20 um
draw_core radiometer_core 10.65 20
quit -noprompt
