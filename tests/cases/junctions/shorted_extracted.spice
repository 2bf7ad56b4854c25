* The cell of shorted.spice in the way Magic reports a shorted dummy: the first one carries
* the whole VSS diffusion of the row and the second one none
.subckt cell G D VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=3 ps=15 w=2 l=1
X1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=0.5 ps=2.5 w=2 l=1
X2 VSS G D VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=1 ps=5 w=2 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=0 ps=0 w=2 l=1
.ends cell
