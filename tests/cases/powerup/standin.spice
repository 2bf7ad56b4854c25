* Stand-in of the amplifier for the power-up judge: it draws iset from VDD once VDD passes
* 0.5 V and time passes tstart after the ramp, and holds OUT at INP plus offset plus a sine
* and a square ripple at ripple_freq (sine and square give their spans, peak to peak)
.subckt acbc VDD VSS INP INN OUT
Bload VDD VSS I = (V(VDD) > 0.5 && time > {tramp + tstart}) ? {iset} : 0
Bout OUT VSS V = V(INP) + {offset} + {sine / 2} * sin(2 * pi * {ripple_freq} * time) +
+ {square / 2} * sgn(sin(2 * pi * {ripple_freq} * time))
Ers rs VSS VDD VSS 0.05
Rrs rs VSS 1meg
.ends acbc
