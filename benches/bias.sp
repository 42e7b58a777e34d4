Tail current of biasdac and mirror over the codes, after EN and after a BIAS step

* CORNER
.param vdd=1.20
* tail node held at its mean in oscillation, from the stand-in start-up deck
.param vtail=0.55
* Set temp by .options so that the .temp of a corner header overrides it
.options temp=27
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ

* CELLS
.include netlist/biasdac.spice
.include netlist/mirror.spice
Xreference en bias2 bias1 bias0 nbias supply 0 biasdac
Xmirror tail nbias en 0 mirror
Vsupply supply 0 {vdd}
Vtail tail 0 {vtail}

* EN AND BIAS
* DC values serve the code sweep, the PWL the transient: EN at 5 ns with code 4,
* code 0 at 30 ns, code 7 at 45 ns, EN low at 60 ns
Ven en 0 DC {vdd} PWL(0 0 5n 0 5.1n {vdd} 60n {vdd} 60.1n 0)
Vbias2 bias2 0 DC 0 PWL(0 {vdd} 30n {vdd} 30.1n 0 45n 0 45.1n {vdd})
Vbias1 bias1 0 DC 0 PWL(0 0 45n 0 45.1n {vdd})
Vbias0 bias0 0 DC 0 PWL(0 0 45n 0 45.1n {vdd})
* Copy vdd for the control section, which sees no .param
.csparam logic_high={vdd}

.control
set num_threads=1

* TAIL AT EACH CODE
let tail_ma = vector(8)
let code = 0
while code < 8
  let rest = code
  let weight = 4
  foreach bit 2 1 0
    if rest ge weight
      alter vbias$bit dc = logic_high
      let rest = rest - weight
    else
      alter vbias$bit dc = 0
    end
    let weight = weight / 2
  end
  op
  let tail_ma[code] = -1e3 * i(vtail)
  destroy all
  let code = code + 1
end
let code_0_ma = tail_ma[0]
let code_1_ma = tail_ma[1]
let code_2_ma = tail_ma[2]
let code_3_ma = tail_ma[3]
let code_4_ma = tail_ma[4]
let code_5_ma = tail_ma[5]
let code_6_ma = tail_ma[6]
let code_7_ma = tail_ma[7]
let range_ratio = tail_ma[7] / tail_ma[0]
let steps_pct = 100 * (tail_ma[1,7] / tail_ma[0,6] - 1)
let step_max_pct = vecmax(steps_pct)
let step_min_pct = vecmin(steps_pct)
print code_0_ma code_1_ma code_2_ma code_3_ma code_4_ma code_5_ma code_6_ma code_7_ma
print range_ratio step_max_pct step_min_pct

* EN AND BIAS STEPS
tran 10p 80n 0 10p
let tail_a = -i(vtail)
meas tran final_en avg tail_a from=25n to=30n
meas tran final_step avg tail_a from=55n to=60n
meas tran off_a avg tail_a from=75n to=80n
meas tran supply_a avg i(vsupply) from=25n to=30n
let error_en = abs(tail_a / final_en - 1)
let error_step = abs(tail_a / final_step - 1)
meas tran entered_en when error_en=0.02 cross=last from=5.05n to=30n
meas tran entered_step when error_step=0.02 cross=last from=45.05n to=60n
let settle_en_ns = 1e9 * (entered_en - 5.05e-9)
let settle_step_ns = 1e9 * (entered_step - 45.05e-9)
let off_ua = 1e6 * off_a
let supply_ma = -1e3 * supply_a
print settle_en_ns settle_step_ns off_ua supply_ma
.endc

.end
