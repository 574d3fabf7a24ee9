* cells of the HBT voltage test
.subckt pair vdd shared vss
XQa   ca  ba  vss vss npn13G2 Nx=1
XQb   shared bb
+     ea vss npn13G2 Nx=1
Qc    cc  bb  ea  vss npn13g2_model 2
XR    vdd ca  vss rhigh w=2u l=10u
.ends pair
