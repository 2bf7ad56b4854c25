* As cell.spice with a shorted dummy on VSS at each end, the whole outer strip its own
.subckt cell G D VSS
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=1 as=0.5 pd=5 ps=2.5
XM1_1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=1 as=0.5 pd=5 ps=2.5
XM1_2 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=1 as=0.5 pd=5 ps=2.5
XDUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.5 as=1 pd=2.5 ps=5
.ends cell
