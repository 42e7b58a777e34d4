Capbank capacitance and Q over all 256 codes

* CORNER
.param vdd=1.20
* Set temp by .options so that the .temp of a corner header overrides it
.options temp=27
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* BANK
.include netlist/capbank.spice
Xbank tankp tankn cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0 supply 0 capbank
Vsupply supply 0 {vdd}

* CODE
Vcap7 cap7 0 0
Vcap6 cap6 0 0
Vcap5 cap5 0 0
Vcap4 cap4 0 0
Vcap3 cap3 0 0
Vcap2 cap2 0 0
Vcap1 cap1 0 0
Vcap0 cap0 0 0
* Copy vdd for the control section, which sees no .param
.csparam logic_high={vdd}

* DIFFERENTIAL DRIVE
* 1 V between the tank nodes, both at the centre-tap level
Vtankp tankp 0 DC {vdd} AC 0.5
Vtankn tankn 0 DC {vdd} AC 0.5 180

.control
set num_threads=1
* Select the kit's RF model, whose default has no gate or channel resistance
alterparam sg13_lv_nmos rfmode=1
alterparam sg13_lv_pmos rfmode=1
reset
* Start from zeros, so that a code left unwritten fails the table's checks
let bank_c = 0 * vector(256)
let bank_q = 0 * vector(256)

* ALL CODES
let code = 0
while code < 256
  let rest = code
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    if rest ge weight
      alter vcap$bit dc = logic_high
      let rest = rest - weight
    else
      alter vcap$bit dc = 0
    end
    let weight = weight / 2
  end
  ac lin 1 5g 5g
  * Take half the difference of the drive currents, so that each tank node's capacitance to ground counts half
  let y = (i(vtankn) - i(vtankp)) / 2 / (v(tankp) - v(tankn))
  let bank_c[code] = 1e15 * imag(y) / (2 * pi * real(frequency))
  let bank_q[code] = imag(y) / real(y)
  destroy all
  let code = code + 1
end

* TABLE
* Write from a plot of its own, since wrdata takes the code column from the plot's scale
unlet code
setplot new
let code = vector(256)
setscale code
let c_ff = bank_c
let q = bank_q
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata capmono.txt c_ff q
.endc

.end
