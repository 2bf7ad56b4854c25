* The cell of cell.spice with one more transistor, whose drain is on a net X of its own
.subckt cell G D VSS
X0 D VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=1 ps=5 w=2 l=1
X1 VSS G D VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=1
X2 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=0.5 ps=2.5 w=2 l=1
X3 VSS VSS D VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=0.5 ps=2.5 w=2 l=1
X4 X G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=0 ps=0 w=2 l=1
.ends cell
