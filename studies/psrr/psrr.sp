Buffer PSRR, small-signal model

* model first stage, Cm and rest of loop
.subckt buffer load_return stage_return out gm1=12.6u cm=2p
g1 0 v1 out 0 {gm1}
r1 v1 load_return 10meg
cm out v1 {cm}
e2 out 0 v1 stage_return -1e4
.ends

* add supply ripple
vdd vdd 0 dc 1.2 ac 1

* return load to VDD, rest of loop to VSS
xtt_load vdd 0 out_tt_load buffer gm1=12.6u cm=2.0p
xss_load vdd 0 out_ss_load buffer gm1=9.45u cm=2.23p

* return load and rest of loop to VDD
xtt_both vdd vdd out_tt_both buffer gm1=12.6u cm=2.0p
xss_both vdd vdd out_ss_both buffer gm1=9.45u cm=2.23p

* return load to VSS, rest of loop to VDD
xtt_stage 0 vdd out_tt_stage buffer gm1=12.6u cm=2.0p
xss_stage 0 vdd out_ss_stage buffer gm1=9.45u cm=2.23p

.control
set num_threads=1

* run at 10 kHz
ac lin 1 10k 10k

* print PSRR in dB
let tt_load = -db(v(out_tt_load))
let tt_both = -db(v(out_tt_both))
let tt_stage = -db(v(out_tt_stage))
let ss_load = -db(v(out_ss_load))
let ss_both = -db(v(out_ss_both))
let ss_stage = -db(v(out_ss_stage))

echo psrr_db tt load = $&tt_load
echo psrr_db tt both = $&tt_both
echo psrr_db tt stage = $&tt_stage
echo psrr_db ss load = $&ss_load
echo psrr_db ss both = $&ss_both
echo psrr_db ss stage = $&ss_stage
.endc

.end
