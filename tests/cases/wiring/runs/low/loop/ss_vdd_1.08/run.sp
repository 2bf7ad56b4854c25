* run at ss, 1.08 V, 27 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.temp 27
.param vdd=1.08
