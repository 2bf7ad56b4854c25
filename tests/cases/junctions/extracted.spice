* The cell of cell.spice as Magic writes it: drain and source of two fingers swapped, one
* line continued, and the wiring capacitances and substrate resistors that it adds
.subckt cell G D VSS
X0 D VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=1 ps=5 w=2 l=1
X1 VSS G D VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=1
X2 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5
+ as=0.5 ps=2.5 w=2 l=1
X3 VSS VSS D VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=0.5 ps=2.5 w=2 l=1
Cw0 D G 1.1536e-15
Cw1 D VSS 1.67563e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cell
