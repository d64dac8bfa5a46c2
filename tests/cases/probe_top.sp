* probe top
.subckt top vdda vss vreg in out
xregulator vdda vreg vreg vss regulator
xcsa in out vreg vss csa $ vreg on the third pin
xload out vss cparasitic c=10f
.ends top
