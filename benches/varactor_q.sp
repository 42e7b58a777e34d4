Varactor capacitance and Q at one frequency over VCTRL

* CORNER
.param vdd=1.20
* Set temp by .options so that the .temp of a corner header overrides it
.options temp=27
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* VARACTOR
.include netlist/varactor.spice
Xvar tankp tankn vctrl cap7 cap6 supply 0 varactor
Vsupply supply 0 {vdd}
.param cap7=0
.param cap6=0
Vcap7 cap7 0 {vdd * cap7}
Vcap6 cap6 0 {vdd * cap6}
Vvctrl vctrl 0 0.2

* DIFFERENTIAL DRIVE
* 1 V between the tank nodes, both at the centre-tap level
Vtankp tankp 0 DC {vdd} AC 0.5
Vtankn tankn 0 DC {vdd} AC 0.5 180
.param freq=4.6g
.csparam frequency_hz={freq}

.control
set num_threads=1
* Select the kit's RF model, whose default has no gate or channel resistance
alterparam sg13_lv_nmos rfmode=1
alterparam sg13_lv_pmos rfmode=1
reset
let point = 0
foreach vctrl 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vvctrl dc = $vctrl
  ac lin 1 $&frequency_hz $&frequency_hz
  * Take half the difference of the drive currents, so that each tank node's capacitance to ground counts half
  let y = (i(vtankn) - i(vtankp)) / 2 / (v(tankp) - v(tankn))
  let c_ff = 1e15 * imag(y) / (2 * pi * real(frequency))
  let q = imag(y) / real(y)
  let loss_ms = 1e3 * real(y)
  echo "point $&point vctrl $vctrl c_ff $&c_ff q $&q loss_ms $&loss_ms"
  destroy all
  let point = point + 1
end
.endc

.end
