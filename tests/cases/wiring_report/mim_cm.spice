* mim_cm: a test cell of ten cap_mim_m3_1 units of 10 um by 10 um
.subckt mim_cm TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_cm
