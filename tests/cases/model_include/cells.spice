* ----------------------------------------------------------------------
* cells.spice
* Subcircuits of the model bench's composition tests
* ----------------------------------------------------------------------

.subckt supplied a b
Rsupplied a b 1k
.ends supplied

.subckt kept a b
Rkept a b 2k
.ends kept
