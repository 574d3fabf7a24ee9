* The cells of bench bench
* radiometer_core, extracted by Magic
.subckt radiometer_core a b
.ends
* difference_amp
.subckt difference_amp a b
.ends
