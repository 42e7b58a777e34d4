Pair start-up with an ideal stand-in tank

* CORNER
.param vdd=1.20
.param itail=4.2m
* Set temp by .options so that the .temp of a corner header overrides it
.options temp=27
.lib cornerMOSlv.lib mos_tt

* PAIR
.include netlist/xcpair.spice
Xpair tankp tankn tail 0 xcpair

* TANK
.param lbond=0.4n
.param rbond=0.335
.param ctank=1.18p
Vct ct 0 {vdd}
Lp ct bondp {lbond}
Rp bondp tankp {rbond}
Ln ct bondn {lbond}
Rn bondn tankn {rbond}
Ctank tankp tankn {ctank}

* BIAS STEP AND KICK
* Kick with a charge, since the bondwire shorts the tank nodes at DC and an .ic can't
.param tbias=1n
.param kick=1e-16
Itail tail 0 PWL(0 0 {tbias} 0 {tbias+10p} {itail})
Ikick 0 tankp PWL(0 0 {tbias} 0 {tbias+1p} {kick/10p} {tbias+10p} {kick/10p} {tbias+11p} 0)

* SIMULATION
.options reltol=1e-4

.control
set num_threads=1
save v(tankp) v(tankn) v(tail) v(ct) i(vct) @itail[current]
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
compose excursions values $&rise_p_v $&fall_p_v $&rise_n_v $&fall_n_v
let swing_se_v = vecmin(excursions)

* START-UP TIME FROM THE BIAS STEP
let tail_a = @itail[current]
let half_tail = vecmax(tail_a) / 2
meas tran bias_step_s when tail_a=$&half_tail rise=1
if amplitude_v ge 0.5
  let threshold = 0.9 * amplitude_v
  meas tran t90_s when vmag=$&threshold rise=1
  let t90_ns = 1e9 * (t90_s - bias_step_s)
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
