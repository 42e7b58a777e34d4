Large-signal Kvco of the tank with the committed cells and the bondwire

* CORNER
.param vdd=1.20
* Set temp by .options so that the .temp of a corner header overrides it
.options temp=27
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* CELLS
.include netlist/xcpair.spice
.include netlist/capbank.spice
.include netlist/varactor.spice
.include netlist/biasdac.spice
.include netlist/mirror.spice
Vsupply supply 0 {vdd}
Xpair tankp tankn tail 0 xcpair
Xbank tankp tankn cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0 supply 0 capbank
Xvar tankp tankn vctrl cap7 cap6 supply 0 varactor
Xreference en bias2 bias1 bias0 nbias supply 0 biasdac
Xmirror tail nbias en 0 mirror

* TANK
* bondwire and leads of each side, from the block parameters
.include benches/tank.spice
Vct ct 0 {vdd}
Lp ct bondp {lbond}
Rp bondp padp {rbond}
Lleadp padp tankp {llead}
Ln ct bondn {lbond}
Rn bondn padn {rbond}
Lleadn padn tankn {llead}
* stand-in for the pads, routes and buffers, not drawn yet
.param crest=0.027p
.param rrest=2208
Crestp tankp 0 {2 * crest}
Crestn tankn 0 {2 * crest}
Rrest tankp tankn {rrest}

* CODES
.param code=0
.param bias=4
.param vctrl=0.6
Ven en 0 {vdd}
Vvctrl vctrl 0 {vctrl}
Vbias2 bias2 0 {vdd * floor(bias / 4)}
Vbias1 bias1 0 {vdd * (floor(bias / 2) - 2 * floor(bias / 4))}
Vbias0 bias0 0 {vdd * (bias - 2 * floor(bias / 2))}
Vcap7 cap7 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
Vcap6 cap6 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
Vcap5 cap5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Vcap4 cap4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vcap3 cap3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vcap2 cap2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcap1 cap1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcap0 cap0 0 {vdd * (code - 2 * floor(code / 2))}

* KICK
* Start from the operating point at this VCTRL, where the gates are settled, and kick the tank at once
Ikick 0 tankp PWL(0 0 0.2n 0 0.201n 1m 0.25n 1m 0.251n 0)

* WINDOW
.param tstart=30n
.param tstop=40n
.param tend=40.1n
.csparam window_start={tstart}
.csparam window_stop={tstop}
.csparam run_stop={tend}
.options reltol=1e-3 klu

.control
set num_threads=1
* Select the kit's RF model, whose default has no gate or channel resistance
alterparam sg13_lv_nmos rfmode=1
alterparam sg13_lv_pmos rfmode=1
reset
tran 1p $&run_stop 0 1p
let vd = v(tankp) - v(tankn)
wrdata wave.txt vd

* TANK AND CORE
meas tran amplitude_v max vd from=$&window_start to=$&window_stop
let supply_ma = -1e3 * i(vct)
meas tran core_ma avg supply_ma from=$&window_start to=$&window_stop
meas tran tail_node_v avg v(tail) from=$&window_start to=$&window_stop

* PAIR, WORSE OF THE TWO TRANSISTORS
let vmag = abs(vd)
let node_p = abs(v(tankp) - v(tail))
let node_n = abs(v(tankn) - v(tail))
meas tran vgd_max_v max vmag
meas tran node_p_v max node_p
meas tran node_n_v max node_n
compose nodes values $&node_p_v $&node_n_v
let vgs_max_v = vecmax(nodes)
print vgs_max_v

* CAPBANK SWITCHES, DRAIN AND SOURCE AGAINST GATE AND EACH OTHER
let switch_max_v = 0
foreach bit 0 1 2 3 4 5 6 7
  let gate_a = abs(v(xbank.a$bit) - v(cap$bit))
  let gate_b = abs(v(xbank.b$bit) - v(cap$bit))
  let across = abs(v(xbank.a$bit) - v(xbank.b$bit))
  meas tran worst_a max gate_a
  meas tran worst_b max gate_b
  meas tran worst_across max across
  compose this values $&switch_max_v $&worst_a $&worst_b $&worst_across
  let switch_max_v = vecmax(this)
end
print switch_max_v

* VARACTOR GATES AGAINST THEIR WELLS
* GATES
.endc

.end
