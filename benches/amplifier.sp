amplifier bench: A1 with M7, R1 and the follower in the loop, loop gain, phase margin and X - VI offset against VI
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/vtoi.spice

.param vdd = 1.8
.csparam supply = {vdd}

* bias block stand-ins: 0.5 uA into the bias diode, and each cascode gate about 0.2 V beyond a
* gate-source voltage of the devices it serves
.param ibias = 0.5u
.param ncas = 0.9
.param pcas = {vdd - 1.35}

* the VFC's charging mirror diode holds the output 1.0 to 1.2 V under the supply
.param hold = {vdd - 1.15}

* Is1 is 4/3 of the bias current inside the block, and R1 comes from arrangelib/sizing/sized.toml
.param is1 = {4 / 3 * ibias}
.param r1 = 399.978k
.param ratio = 2
.csparam is1_a = {is1}
.csparam r1_ohm = {r1}
.csparam mirror_ratio = {ratio}

vsupply vdd 0 {vdd}
.param vi = 0.6
vinput vin 0 {vi}
ibias vdd bias {ibias}
vncas ncas 0 {ncas}
vpcas pcas 0 {pcas}
vhold output 0 {hold}

* The test signal is a voltage in series between X and A1's input, which is a gate, so the loop gain is
* -v(x)/v(sense) with the DC point kept. A break by a 1 GH inductor and a 1 F capacitor gave a jagged
* response above a few hundred kHz, the matrix being too ill-conditioned there.
vinject sense x dc 0 ac 1

xdut vin sense x y gate output bias ncas pcas vdd 0 vtoi

* Each operating point starts from these node voltages and goes straight to gmin stepping. Without a
* starting point, ss at 125 C and 1.62 V can settle on a false state with nodes below ground, and a
* first plain Newton pass overflows the xhigh_po body expression, which ngspice reports as an error.
.nodeset v(x) = {vi} v(sense) = {vi} v(y) = 0.45 v(gate) = 0.9
.option noopiter

.control
* one thread a run, since ngspice otherwise takes two for the device models
set num_threads = 1
* DC at VI = 0.6, 1.2 and 1.8 V, the top step at VDD when the supply is lower. The loop is open at
* VI = VDD, where M7 is fully on in triode, so the loop gain is taken 100 mV under the top step.
let top = 1.8
if supply < top
  let top = supply
end
let steps = vector(3)
let steps[0] = 0.6
let steps[1] = 1.2
let steps[2] = top
let loop_steps = vector(3)
let loop_steps[0] = 0.6
let loop_steps[1] = 1.2
let loop_steps[2] = top - 0.1
let error_mv = vector(3)
let output_ua = vector(3)
let expected_ua = vector(3)
let follower_v = vector(3)
let drop_mv = 0
let gains_db = vector(3)
let unity_hz = vector(3)
let margins_deg = vector(3)
let crossings = 0

let k = 0
while k < 3
  let vi = steps[k]
  alterparam vi = $&vi
  reset
  op
  let error = 1e3 * (v(x) - v(vin))
  let output = -1e6 * i(vhold)
  let expected = 1e6 * (is1_a + (vi - v(y)) / r1_ohm) / mirror_ratio
  let error_mv[k] = error
  let output_ua[k] = output
  let follower_v[k] = v(y)
  if k = 2
    let drop_mv = 1e3 * (supply - v(x))
  end
  echo VI $&vi V: X - VI $&error mV, Y $&v(y) V, Q $&v(xdut.q) V, gate $&v(gate) V, output $&output uA against $&expected uA by Is1 and R1 at tt
  let k = k + 1
end

let k = 0
while k < 3
  let vi = loop_steps[k]
  alterparam vi = $&vi
  reset
  ac dec 20 0.1 1g
  let loop = -v(x) / v(sense)
  let gain = db(loop)
  let phase = 180 / pi * cph(loop)
  let hz = real(frequency)
  let low = gain[0]
  let gains_db[k] = low
  let unity = 0
  let margin = 0
  let n = length(gain)
  let j = 1
  while j < n
    if gain[j] < 0
      let w = gain[j - 1] / (gain[j - 1] - gain[j])
      let unity = exp(ln(hz[j - 1]) + w * (ln(hz[j]) - ln(hz[j - 1])))
      let margin = 180 + phase[j - 1] + w * (phase[j] - phase[j - 1])
      let unity_hz[k] = unity
      let margins_deg[k] = margin
      let crossings = crossings + 1
      break
    end
    let j = j + 1
  end
  echo loop at VI $&vi V: $&low dB at 0.1 Hz, unity gain at $&unity Hz, phase margin $&margin degrees
  let k = k + 1
end

let loop_gain_db = vecmin(gains_db)
let offset_mv = vecmax(abs(error_mv))
let offset_change_mv = vecmax(error_mv) - vecmin(error_mv)
let m7_drop_mv = drop_mv
let follower_change_mv = 1e3 * (vecmax(follower_v) - vecmin(follower_v))
let chord = output_ua[0] + (output_ua[2] - output_ua[0]) * (steps[1] - steps[0]) / (steps[2] - steps[0])
let current_nonlinearity_pct = 100 * abs(output_ua[1] - chord) / (output_ua[2] - output_ua[0])
echo loop_gain_db = $&loop_gain_db
if crossings = 3
  let unity_gain_mhz = 1e-6 * vecmin(unity_hz)
  let phase_margin_deg = vecmin(margins_deg)
  echo unity_gain_mhz = $&unity_gain_mhz
  echo phase_margin_deg = $&phase_margin_deg
else
  echo the loop gain did not cross 0 dB at every step, so no unity-gain frequency or phase margin is given
end
echo offset_mv = $&offset_mv
echo offset_change_mv = $&offset_change_mv
echo m7_drop_mv = $&m7_drop_mv
echo follower_change_mv = $&follower_change_mv
echo current_nonlinearity_pct = $&current_nonlinearity_pct
.endc
.end
