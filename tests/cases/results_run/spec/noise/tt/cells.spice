* The cells of bench noise
* radiometer_core
.subckt radiometer_core a b
.ends
