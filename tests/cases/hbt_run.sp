* run at tt, 3.3 V, 27 C
.include cells.spice
Vdd   vdd 0 3.3
Xtop  vdd c2 0 pair
.control
save all
.endc
.end
