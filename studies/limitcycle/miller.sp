Miller loop gain at held states, @PROCESS@ @TEMP@ C @VDD@ V

* Run the deck through run.sh, which fills in the PDK root, the point and the
* mismatch sample, and places the study copy with Cm's OUT plate on node cm in
* miller_cells.spice.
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
.include miller_cells.spice

* bias as in the loop bench
vdd VDD 0 {vdd}
vss VSS 0 0
vinp INP 0 {vcm}
xdut VDD VSS INP INN OUT acbc
cload OUT 0 {cload}

* The outer loop stays closed for the operating point and is open above a few
* microhertz, where lopen blocks and copen holds INN at ground.
lopen INN OUT 1e6
copen INN 0 1e3

* break Miller loop between OUT and Cm
vprobe xdut.cm OUT dc 0 ac 1
iprobe 0 xdut.cm dc 0 ac 0

* The held states come from ideal dc current sources, which add no ac path.
* iva drives current into va in place of Ma1, and isink draws 0 or 25 uA from OUT,
* which the loop answers by turning M3 down.
iva 0 xdut.va dc 0
isink OUT 0 dc 0

.control
set num_threads=1
set wr_singlescale
option numdgt=7

* read rest current of Ma1
op
let ma1 = @m.xdut.@PATH_MA1@xma1_1.msky130_fd_pr__pfet_01v8_lvt[id]
set ma1_rest = "$&ma1"

set state = 0
foreach sink 0 25e-6
foreach share 1 0.5 0.25 0.2 0.15 0.1
let next = $state + 1
set state = "$&next"

* set OUT sink
alter isink dc = $sink
alter iva dc = 0
set inj = 0
op

* The current that Ma0 and Ma leave for Ma1 moves with va, so the injected
* current is corrected eight times to hold Ma1 at its share of the rest current.
if $share < 1
repeat 8
let ma1 = @m.xdut.@PATH_MA1@xma1_1.msky130_fd_pr__pfet_01v8_lvt[id]
let inj = $inj + ma1 - $share * $ma1_rest
set inj = "$&inj"
alter iva dc = $inj
op
end
end

* print held state
let ma1 = @m.xdut.@PATH_MA1@xma1_1.msky130_fd_pr__pfet_01v8_lvt[id]
let m3 = @m.xdut.@PATH_M3@xm3_1.msky130_fd_pr__nfet_01v8_lvt[id]
let iq = -i(vdd)
echo state $state sink $sink share $share inj $inj ma1_rest $ma1_rest ma1 $&ma1 m3_finger $&m3 iq $&iq out $&v(out) v2 $&v(xdut.v2) va $&v(xdut.va)

* inject voltage
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 100meg
let tv = -v(out)/v(xdut.cm)
set voltage_plot = $curplot

* inject current, then combine both (Middlebrook's general feedback theorem)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 100meg
let ti = i(vprobe)/(1 - i(vprobe))
let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
wrdata miller_{$state}.dat real(t) imag(t)
end
end
.endc
.end
