Limit cycle after a fast power-up, @PROCESS@ @TEMP@ C @VDD@ V

* Run the deck through run.sh, which fills in the PDK root, the point and the
* mismatch sample, and places the study copy of the amplifier in cells.spice.
.param MC_MM_SWITCH=@MISMATCH@
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_@PROCESS@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_@RES@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_@CAP@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/@PROCESS@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/@RESCAP@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/@RESCAP@__lin.spice
.option seed=@SEED@
.temp @TEMP@
.param vdd=@VDD@
.param vcm=0.4
.param cload=200p
.include cells.spice

* The operating point takes the dc value of VDD and the transient the ramp, so
* one source serves both.
.param tramp=1u
vdd VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss VSS 0 0
vinp INP 0 {vcm}
xdut VDD VSS INP OUT OUT acbc
cload OUT 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* read rest state
op
let ma1 = @m.xdut.@PATH_MA1@xma1_1.msky130_fd_pr__pfet_01v8_lvt[id]
let ma1_gm = @m.xdut.@PATH_MA1@xma1_1.msky130_fd_pr__pfet_01v8_lvt[gm]
let m3 = @m.xdut.@PATH_M3@xm3_1.msky130_fd_pr__nfet_01v8_lvt[id]
let iq = -i(vdd)

* Mismatch sets each finger of Ma apart, so every finger is read.
let ma = 0
foreach finger @MA_FINGERS@
let ma = ma + @m.xdut.@PATH_MA@xma_{$finger}.msky130_fd_pr__nfet_01v8_lvt[id]
end
echo rest ma1 $&ma1 ma1_gm $&ma1_gm ma $&ma m3_finger $&m3 iq $&iq out $&v(out) v2 $&v(xdut.v2) va $&v(xdut.va)

* ramp VDD in 1 us from every node at 0 V
save v(out) i(vdd) v(xdut.v2) v(xdut.va) @m.xdut.@PATH_MA1@xma1_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.@PATH_M3@xm3_1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 151u 0 20n uic
wrdata powerup.dat v(out) i(vdd) v(xdut.v2) v(xdut.va) @m.xdut.@PATH_MA1@xma1_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.@PATH_M3@xm3_1.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
