* A cell that instantiates another cell, which the check cannot sum
.subckt top G D VSS
Xcell G D VSS cell
.ends top
