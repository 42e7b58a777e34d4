Pair start-up with the bias cells and an ideal stand-in tank

* CORNER
.param vdd=1.20
* Set temp by .options so that the .temp of a corner header overrides it
.options temp=27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ

* CELLS
.include netlist/xcpair.spice
.include netlist/biasdac.spice
.include netlist/mirror.spice
Xpair tankp tankn tail 0 xcpair
Xreference en bias2 bias1 bias0 nbias supply 0 biasdac
Xmirror tail nbias en 0 mirror
Vsupply supply 0 {vdd}

* TANK
* bondwire and leads of each side, from the block parameters
.include benches/tank.spice
* stand-in for capbank and varactor at the band top at tt, and the loaded tank's loss
.param ctank=0.844p
.param rload=1086
Vct ct 0 {vdd}
Lp ct bondp {lbond}
Rp bondp padp {rbond}
Lleadp padp tankp {llead}
Ln ct bondn {lbond}
Rn bondn padn {rbond}
Lleadn padn tankn {llead}
Ctank tankp tankn {ctank}
Rload tankp tankn {rload}

* EN, CODE AND KICK
* Kick 20 ns after EN, once the tail has settled, since the bondwire shorts the tank nodes at DC and an .ic can't.
* Hold the tank with a differential clamp until the kick, or round-off grows into an oscillation before it.
.param code=4
.param ten=1n
.param kick=1e-16
.param tkick={ten + 20n}
Vhold hold 0 PWL(0 1 {tkick} 1 {tkick+10p} 0)
Shold tankp tankn hold 0 clamp
.model clamp sw vt=0.5 vh=0 ron=1 roff=1e12
Ven en 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
Vbias2 bias2 0 {vdd * floor(code / 4)}
Vbias1 bias1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vbias0 bias0 0 {vdd * (code - 2 * floor(code / 2))}
Ikick 0 tankp PWL(0 0 {tkick} 0 {tkick+1p} {kick/10p} {tkick+10p} {kick/10p} {tkick+11p} 0)
* Copy the EN time for the control section, which sees no .param
.csparam enable_s={ten + 50p}

* SIMULATION
.options reltol=1e-4 klu

.control
set num_threads=1
* Select the kit's RF model, whose default has no gate or channel resistance
alterparam sg13_lv_nmos rfmode=1
alterparam sg13_lv_pmos rfmode=1
reset
save v(tankp) v(tankn) v(tail) v(ct) i(vct) v(en)
tran 1p 100n 0 1p

* DEVICE VOLTAGES, WORSE OF THE TWO TRANSISTORS
* each tank node is the gate of one transistor and the drain of the other
let vdiff = v(tankp) - v(tankn)
let vmag = abs(vdiff)
let node_p = abs(v(tankp) - v(tail))
let node_n = abs(v(tankn) - v(tail))
meas tran vgd_max_v max vmag
meas tran node_p_v max node_p
meas tran node_n_v max node_n
compose nodes values $&node_p_v $&node_n_v
let vgs_max_v = vecmax(nodes)
let vds_max_v = vgs_max_v

* STEADY WINDOW
let rise_p = v(tankp) - v(ct)
let fall_p = v(ct) - v(tankp)
let rise_n = v(tankn) - v(ct)
let fall_n = v(ct) - v(tankn)
let supply_ma = -1e3 * i(vct)
meas tran amplitude_v max vmag from=80n to=100n
meas tran rise_p_v max rise_p from=80n to=100n
meas tran fall_p_v max fall_p from=80n to=100n
meas tran rise_n_v max rise_n from=80n to=100n
meas tran fall_n_v max fall_n from=80n to=100n
meas tran core_ma avg supply_ma from=80n to=100n
meas tran tail_node_v avg v(tail) from=80n to=100n
compose excursions values $&rise_p_v $&fall_p_v $&rise_n_v $&fall_n_v
let swing_se_v = vecmin(excursions)

* START-UP TIME FROM EN
if amplitude_v ge 0.5
  let threshold = 0.9 * amplitude_v
  meas tran t90_s when vmag=$&threshold rise=1
  let t90_ns = 1e9 * (t90_s - enable_s)
  meas tran first_zero_s when vdiff=0 rise=1 from=80n
  meas tran last_zero_s when vdiff=0 rise=51 from=80n
  let freq_ghz = 50 / (last_zero_s - first_zero_s) / 1e9
  print freq_ghz
else
  let t90_ns = 1e9 * time[length(time) - 1]
end
print t90_ns swing_se_v vgs_max_v vds_max_v
.endc

.end
