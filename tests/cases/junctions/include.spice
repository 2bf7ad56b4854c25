* cell.spice with an include line, which the check does not follow
.include other.spice
.subckt cell G D VSS
XDUMMY_1 D VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.5 as=1 pd=2.5 ps=5
XM1_1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.5 as=0.5 pd=2.5 ps=2.5
XM1_2 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.5 as=0.5 pd=2.5 ps=2.5
XDUMMY_2 D VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.5 as=1 pd=2.5 ps=5
.ends cell
