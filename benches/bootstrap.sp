Dewsar bootstrap: on-resistance, hold droop, device voltages, off current and sampling instant
* ------------------------------------------------------------------------------
* bootstrap.sp : bootstrapped switch review runs
* ------------------------------------------------------------------------------

* ron_max_ohm is meant for slow_cold, droop_lsb for fast_hot, the device
* voltages and aperture_ps for every corner.
* The boost capacitor starts empty and stays so with ENA low, so vboost_v
* shows one clock of precharge.

.include ../analog/bootstrap.spice

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

Vsrc  vsrc 0 pwl(
+ 0n 0 1000n 0 1002n 0 1250n 0 1252n 0.1 1500n 0.1
+ 1502n 0.2 1750n 0.2 1752n 0.3 2000n 0.3 2002n 0.4 2250n 0.4
+ 2252n 0.5 2500n 0.5 2502n 0.6 2750n 0.6 2752n 0.7 3000n 0.7
+ 3002n 0.8 3250n 0.8 3252n 0.9 3500n 0.9 3502n 1 3750n 1
+ 3752n 1.1 4000n 1.1 4002n 1.2 4250n 1.2 4252n 1.3 4500n 1.3
+ 4502n 1.4 4750n 1.4 4752n 1.5 5000n 1.5 5002n 1.6 5250n 1.6
+ 5252n 0.8 5567.5n 0.8 5572.5n 0 7375n 0 7377n 0.8 7692.5n 0.8
+ 7697.5n 1.6)
Rsrc  vsrc vin 50

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------

Vsl   sample_l 0 pwl(
+ 0n 0 250n 0 250.2n {vddd} 375n {vddd} 375.2n 0 500n 0
+ 500.2n {vddd} 625n {vddd} 625.2n 0 750n 0 750.2n {vddd} 875n {vddd}
+ 875.2n 0 1062.5n 0 1062.7n {vddd} 1187.5n {vddd} 1187.7n 0 1312.5n 0
+ 1312.7n {vddd} 1437.5n {vddd} 1437.7n 0 1562.5n 0 1562.7n {vddd} 1687.5n {vddd}
+ 1687.7n 0 1812.5n 0 1812.7n {vddd} 1937.5n {vddd} 1937.7n 0 2062.5n 0
+ 2062.7n {vddd} 2187.5n {vddd} 2187.7n 0 2312.5n 0 2312.7n {vddd} 2437.5n {vddd}
+ 2437.7n 0 2562.5n 0 2562.7n {vddd} 2687.5n {vddd} 2687.7n 0 2812.5n 0
+ 2812.7n {vddd} 2937.5n {vddd} 2937.7n 0 3062.5n 0 3062.7n {vddd} 3187.5n {vddd}
+ 3187.7n 0 3312.5n 0 3312.7n {vddd} 3437.5n {vddd} 3437.7n 0 3562.5n 0
+ 3562.7n {vddd} 3687.5n {vddd} 3687.7n 0 3812.5n 0 3812.7n {vddd} 3937.5n {vddd}
+ 3937.7n 0 4062.5n 0 4062.7n {vddd} 4187.5n {vddd} 4187.7n 0 4312.5n 0
+ 4312.7n {vddd} 4437.5n {vddd} 4437.7n 0 4562.5n 0 4562.7n {vddd} 4687.5n {vddd}
+ 4687.7n 0 4812.5n 0 4812.7n {vddd} 4937.5n {vddd} 4937.7n 0 5062.5n 0
+ 5062.7n {vddd} 5187.5n {vddd} 5187.7n 0 5312.5n 0 5312.7n {vddd} 5562.5n {vddd}
+ 5562.7n 0 7437.5n 0 7437.7n {vddd} 7687.5n {vddd} 7687.7n 0)
Vel   ena_l 0 pwl(0 0 1000n 0 1000.2n {vddd})
Xbs   sample_l 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4
* The kit netlist names the buffer's inner node a_27_47#, its extraction
* a_27_47. This resistor carries no current and gives the node both names, so
* the measures read it under either netlist.
Rinner xbs.a_27_47# xbs.a_27_47 1
Xbe   ena_l 0 0 vddd vddd ena sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Switch, array stand-in and test current
* ------------------------------------------------------------------------------

Xdut  vin top sample ena vdda 0 bootstrap
Xarr  top 0 sky130_fd_pr__cap_mim_m3_1 w=22.76 l=22.76
Cwtop top 0 4f    $ join to the array and reset switch, as in the channel
Itest top 0 pwl(
+ 0n 0 1122.5n 0 1123.5n 2e-05 1183.5n 2e-05 1184.5n 0 1372.5n 0
+ 1373.5n 2e-05 1433.5n 2e-05 1434.5n 0 1622.5n 0 1623.5n 2e-05 1683.5n 2e-05
+ 1684.5n 0 1872.5n 0 1873.5n 2e-05 1933.5n 2e-05 1934.5n 0 2122.5n 0
+ 2123.5n 2e-05 2183.5n 2e-05 2184.5n 0 2372.5n 0 2373.5n 2e-05 2433.5n 2e-05
+ 2434.5n 0 2622.5n 0 2623.5n 2e-05 2683.5n 2e-05 2684.5n 0 2872.5n 0
+ 2873.5n 2e-05 2933.5n 2e-05 2934.5n 0 3122.5n 0 3123.5n 2e-05 3183.5n 2e-05
+ 3184.5n 0 3372.5n 0 3373.5n 2e-05 3433.5n 2e-05 3434.5n 0 3622.5n 0
+ 3623.5n 2e-05 3683.5n 2e-05 3684.5n 0 3872.5n 0 3873.5n 2e-05 3933.5n 2e-05
+ 3934.5n 0 4122.5n 0 4123.5n 2e-05 4183.5n 2e-05 4184.5n 0 4372.5n 0
+ 4373.5n 2e-05 4433.5n 2e-05 4434.5n 0 4622.5n 0 4623.5n 2e-05 4683.5n 2e-05
+ 4684.5n 0 4872.5n 0 4873.5n 2e-05 4933.5n 2e-05 4934.5n 0 5122.5n 0
+ 5123.5n 2e-05 5183.5n 2e-05 5184.5n 0)

.ic v(xdut.boost)=0 v(xdut.bottom)=0
* Gear integration, because the default trapezoidal rule rings at the 0.1 ns
* step after each edge, alternating sign every step by up to 0.09 V on the
* logic nodes, which the device-voltage figure would count. The step is held to
* 20 ps with trtol=1 so that the 20 ps edges of the kit buffer are resolved: at
* 0.1 ns the buffer's own overshoot read up to 17 mV low.
.option method=gear trtol=1
.tran 0.1n 9497.5n 0 0.02n

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* Ron comes from the change of the switch voltage when 20 uA is drawn from TOP
* late in each sampling phase, at VIN = 0 to 1.6 V in 0.1 V steps.
.control
run
let boost = v(xdut.boost) - v(xdut.bottom)
let across = v(vin) - v(top)
let isupply = i(vvdda)
meas tran vboost_v find boost at=1062.5n
meas tran iavdda avg isupply from=250n to=1000n
meas tran vzero0 find across at=1117.5n
meas tran vtest0 find across at=1180.5n
meas tran vzero1 find across at=1367.5n
meas tran vtest1 find across at=1430.5n
meas tran vzero2 find across at=1617.5n
meas tran vtest2 find across at=1680.5n
meas tran vzero3 find across at=1867.5n
meas tran vtest3 find across at=1930.5n
meas tran vzero4 find across at=2117.5n
meas tran vtest4 find across at=2180.5n
meas tran vzero5 find across at=2367.5n
meas tran vtest5 find across at=2430.5n
meas tran vzero6 find across at=2617.5n
meas tran vtest6 find across at=2680.5n
meas tran vzero7 find across at=2867.5n
meas tran vtest7 find across at=2930.5n
meas tran vzero8 find across at=3117.5n
meas tran vtest8 find across at=3180.5n
meas tran vzero9 find across at=3367.5n
meas tran vtest9 find across at=3430.5n
meas tran vzero10 find across at=3617.5n
meas tran vtest10 find across at=3680.5n
meas tran vzero11 find across at=3867.5n
meas tran vtest11 find across at=3930.5n
meas tran vzero12 find across at=4117.5n
meas tran vtest12 find across at=4180.5n
meas tran vzero13 find across at=4367.5n
meas tran vtest13 find across at=4430.5n
meas tran vzero14 find across at=4617.5n
meas tran vtest14 find across at=4680.5n
meas tran vzero15 find across at=4867.5n
meas tran vtest15 find across at=4930.5n
meas tran vzero16 find across at=5117.5n
meas tran vtest16 find across at=5180.5n
meas tran hs0 find v(top) at=5592.5n
meas tran he0 find v(top) at=7342.5n
meas tran hs1 find v(top) at=7717.5n
meas tran he1 find v(top) at=9467.5n
let ron = vector(17)
let ron[0] = (vtest0 - vzero0) / 20e-6
let ron[1] = (vtest1 - vzero1) / 20e-6
let ron[2] = (vtest2 - vzero2) / 20e-6
let ron[3] = (vtest3 - vzero3) / 20e-6
let ron[4] = (vtest4 - vzero4) / 20e-6
let ron[5] = (vtest5 - vzero5) / 20e-6
let ron[6] = (vtest6 - vzero6) / 20e-6
let ron[7] = (vtest7 - vzero7) / 20e-6
let ron[8] = (vtest8 - vzero8) / 20e-6
let ron[9] = (vtest9 - vzero9) / 20e-6
let ron[10] = (vtest10 - vzero10) / 20e-6
let ron[11] = (vtest11 - vzero11) / 20e-6
let ron[12] = (vtest12 - vzero12) / 20e-6
let ron[13] = (vtest13 - vzero13) / 20e-6
let ron[14] = (vtest14 - vzero14) / 20e-6
let ron[15] = (vtest15 - vzero15) / 20e-6
let ron[16] = (vtest16 - vzero16) / 20e-6
let ron_max_ohm = vecmax(ron)
* droop over 28 held clocks, input at 0 V and at 1.6 V
let droop_lsb = max(abs(he0 - hs0), abs(he1 - hs1)) / 3.125e-3
let ioff_na = abs(iavdda) * 1e9

* Device voltages from the first SAMPLE edge on, edges included. Each pair
* below is the gate-source, gate-drain or drain-source of at least one device
* of the block.
let window = time gt 200e-9
let worst = 0 * time
let stress = abs(v(ena) - v(xdut.stack))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(ena) - v(xdut.on_n))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on_n) - v(xdut.stack))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(sample) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(sample) - v(xdut.stack))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.stack) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.ena_n) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.ena_n) - v(xdut.stack))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(ena) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on_n) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(sample) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on_n) - v(sample))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on_n) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on) - v(xdut.on_n))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(ena) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(ena) - v(xdut.ena_n))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.ena_n) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on) - v(xdut.onb))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.onb) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.onb) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.kick) - v(xdut.onb))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.kick) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.kick) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.kick) - v(xdut.release))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.release) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.release) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.ena_n) - v(xdut.vboost))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.vboost) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.gate) - v(xdut.vboost))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.boost) - v(xdut.gate))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.boost) - v(xdut.vboost))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.bottom) - v(xdut.release))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.bottom) - 0)
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.boost) - v(xdut.pgate))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.gate) - v(xdut.pgate))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.gate) - v(vin))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.bottom) - v(xdut.gate))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.bottom) - v(vin))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.bottom) - v(xdut.on))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on) - v(xdut.pgate))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.bottom) - v(xdut.pgate))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.pgate) - v(xdut.vboost))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.on) - v(xdut.vboost))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.gate) - v(vdda))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.gate) - v(xdut.kick))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(xdut.gate) - v(top))
let worst = worst + (stress - worst) * (stress gt worst)
let stress = abs(v(top) - v(vin))
let worst = worst + (stress - worst) * (stress gt worst)
let vmax_dev_v = vecmax(worst * window)

* Output devices of the kit buf_4 that drives SAMPLE: four NMOS and four PMOS
* between X (the SAMPLE net), the inner node, VGND and VPWR.
let inner = v(xbs.a_27_47#)
let rail = v(vddd)
let buffer = abs(inner)
let stress = abs(inner - rail)
let buffer = buffer + (stress - buffer) * (stress gt buffer)
let stress = abs(inner - v(sample))
let buffer = buffer + (stress - buffer) * (stress gt buffer)
let stress = abs(v(sample))
let buffer = buffer + (stress - buffer) * (stress gt buffer)
let stress = abs(v(sample) - rail)
let buffer = buffer + (stress - buffer) * (stress gt buffer)
let vmax_buffer_v = vecmax(buffer * window)

* Settled device voltages leave out each edge up to 10 ns after its source
* ramp ends. By then the slowest tail, RELEASE after a turn-off at VIN = 1.6 V
* or after ENA, is within 0.05 mV of its rail in the extracted block, and what
* remains is leakage from the boosted nodes into VBOOST (20 uV above VDDA at
* fast_hot). The Ron test current draws VIN 1 mV below ground through the
* 50 ohm source, which steady operation never does, so its pulses are left out
* as well.
let quiet = window
foreach edge 250e-9 375e-9 500e-9 625e-9 750e-9 875e-9 1062.5e-9 1187.5e-9 1312.5e-9 1437.5e-9 1562.5e-9 1687.5e-9 1812.5e-9 1937.5e-9 2062.5e-9 2187.5e-9 2312.5e-9 2437.5e-9 2562.5e-9 2687.5e-9 2812.5e-9 2937.5e-9 3062.5e-9 3187.5e-9 3312.5e-9 3437.5e-9 3562.5e-9 3687.5e-9 3812.5e-9 3937.5e-9 4062.5e-9 4187.5e-9 4312.5e-9 4437.5e-9 4562.5e-9 4687.5e-9 4812.5e-9 4937.5e-9 5062.5e-9 5187.5e-9 5312.5e-9 5562.5e-9 7437.5e-9 7687.5e-9 1000e-9
  let quiet = quiet * ((time lt $edge) + (time gt ($edge + 10.2e-9)))
end
foreach edge 1250e-9 1500e-9 1750e-9 2000e-9 2250e-9 2500e-9 2750e-9 3000e-9 3250e-9 3500e-9 3750e-9 4000e-9 4250e-9 4500e-9 4750e-9 5000e-9 5250e-9 7375e-9
  let quiet = quiet * ((time lt $edge) + (time gt ($edge + 12e-9)))
end
foreach edge 5567.5e-9 7692.5e-9
  let quiet = quiet * ((time lt $edge) + (time gt ($edge + 15e-9)))
end
foreach edge 1122.5e-9 1372.5e-9 1622.5e-9 1872.5e-9 2122.5e-9 2372.5e-9 2622.5e-9 2872.5e-9 3122.5e-9 3372.5e-9 3622.5e-9 3872.5e-9 4122.5e-9 4372.5e-9 4622.5e-9 4872.5e-9 5122.5e-9
  let quiet = quiet * ((time lt $edge) + (time gt ($edge + 72e-9)))
end
let vmax_settled_v = vecmax(worst * quiet)

* Lowest BOTTOM, as a positive depth below ground
let lowest = vecmin(v(xdut.bottom) * window)
let bottom_dip_v = 0
if lowest < 0
  let bottom_dip_v = 0 - lowest
end

* Sampling instant: the time from SAMPLE falling through VDDA/2 at the block's
* pin to the switch gate-source voltage, GATE minus the lower of VIN and TOP,
* falling through 0.3 V. aperture_ps is its spread over the 15 sampling edges
* with VIN = 0.1 to 1.5 V.
let lower = v(vin) + (v(top) - v(vin)) * (v(top) lt v(vin))
let vgsw = v(xdut.gate) - lower
let half = v(vdda)[0] / 2
let instant = vector(15)
let found = 0
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=1430n
meas tran tgate when vgsw=0.3 fall=1 td=1430n
if tsample > 1430e-9
  if tgate > tsample
    let instant[0] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=1680n
meas tran tgate when vgsw=0.3 fall=1 td=1680n
if tsample > 1680e-9
  if tgate > tsample
    let instant[1] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=1930n
meas tran tgate when vgsw=0.3 fall=1 td=1930n
if tsample > 1930e-9
  if tgate > tsample
    let instant[2] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=2180n
meas tran tgate when vgsw=0.3 fall=1 td=2180n
if tsample > 2180e-9
  if tgate > tsample
    let instant[3] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=2430n
meas tran tgate when vgsw=0.3 fall=1 td=2430n
if tsample > 2430e-9
  if tgate > tsample
    let instant[4] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=2680n
meas tran tgate when vgsw=0.3 fall=1 td=2680n
if tsample > 2680e-9
  if tgate > tsample
    let instant[5] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=2930n
meas tran tgate when vgsw=0.3 fall=1 td=2930n
if tsample > 2930e-9
  if tgate > tsample
    let instant[6] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=3180n
meas tran tgate when vgsw=0.3 fall=1 td=3180n
if tsample > 3180e-9
  if tgate > tsample
    let instant[7] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=3430n
meas tran tgate when vgsw=0.3 fall=1 td=3430n
if tsample > 3430e-9
  if tgate > tsample
    let instant[8] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=3680n
meas tran tgate when vgsw=0.3 fall=1 td=3680n
if tsample > 3680e-9
  if tgate > tsample
    let instant[9] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=3930n
meas tran tgate when vgsw=0.3 fall=1 td=3930n
if tsample > 3930e-9
  if tgate > tsample
    let instant[10] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=4180n
meas tran tgate when vgsw=0.3 fall=1 td=4180n
if tsample > 4180e-9
  if tgate > tsample
    let instant[11] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=4430n
meas tran tgate when vgsw=0.3 fall=1 td=4430n
if tsample > 4430e-9
  if tgate > tsample
    let instant[12] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=4680n
meas tran tgate when vgsw=0.3 fall=1 td=4680n
if tsample > 4680e-9
  if tgate > tsample
    let instant[13] = tgate - tsample
    let found = found + 1
  end
end
let tsample = 0
let tgate = 0
meas tran tsample when v(sample)=$&half fall=1 td=4930n
meas tran tgate when vgsw=0.3 fall=1 td=4930n
if tsample > 4930e-9
  if tgate > tsample
    let instant[14] = tgate - tsample
    let found = found + 1
  end
end
let aperture_ps = (vecmax(instant) - vecmin(instant)) * 1e12

echo "ron_max_ohm = $&ron_max_ohm"
echo "droop_lsb = $&droop_lsb"
echo "vmax_dev_v = $&vmax_dev_v"
echo "vmax_buffer_v = $&vmax_buffer_v"
echo "vmax_settled_v = $&vmax_settled_v"
echo "bottom_dip_v = $&bottom_dip_v"
echo "ioff_na = $&ioff_na"
if found eq 15
  echo "aperture_ps = $&aperture_ps"
else
  echo "aperture edges found: $&found of 15"
end
.endc

.end
