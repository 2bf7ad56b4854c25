* A cell with capacitors only
.subckt cell G D VSS
Cw0 D G 1.1536e-15
.ends cell
