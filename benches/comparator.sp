trestle-if comparator bench

* Supplies: the comparator alone, and the output buffer on its own
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* Strobe at 8 MHz, high for half a CLK period, through the clock driver's resistance
VSTR strobe_source 0 pulse(0 {vdd} 20n 150p 150p 31.1n 125n)
RSTR strobe_source strobe 200

* OTA outputs: 10 kohm and the output node load, estimates until the OTA is drawn
VINP inp_source 0 pwl(0 {vcm-0.001} 85n {vcm-0.001} 85.2n {vcm+0.0005} 210n {vcm+0.0005} 210.2n {vcm-0.0005} 335n {vcm-0.0005} 335.2n {vcm+0.001} 460n {vcm+0.001} 460.2n {vcm-0.001} 585n {vcm-0.001} 585.2n {vcm-0.001} 710n {vcm-0.001} 710.2n {vcm+0.001} 835n {vcm+0.001} 835.2n {vcm+0.001} 960n {vcm+0.001} 960.2n {vcm-0.001} 1085n {vcm-0.001} 1085.2n {vcm+0.001} 1210n {vcm+0.001} 1210.2n {vcm-0.001})
VINN inn_source 0 pwl(0 {vcm+0.001} 85n {vcm+0.001} 85.2n {vcm-0.0005} 210n {vcm-0.0005} 210.2n {vcm+0.0005} 335n {vcm+0.0005} 335.2n {vcm-0.001} 460n {vcm-0.001} 460.2n {vcm+0.001} 585n {vcm+0.001} 585.2n {vcm+0.001} 710n {vcm+0.001} 710.2n {vcm-0.001} 835n {vcm-0.001} 835.2n {vcm-0.001} 960n {vcm-0.001} 960.2n {vcm+0.001} 1085n {vcm+0.001} 1085.2n {vcm-0.001} 1210n {vcm-0.001} 1210.2n {vcm+0.001})
RINP inp_source inp 10k
RINN inn_source inn 10k
CINP inp 0 170f
CINN inn 0 170f

XDUT inp inn strobe vdd q qb vdd 0 comparator

* DAC gating logic, an estimate, and the output pin
CQ q 0 10f
CQB qb 0 10f
XPIN q pin vddl 0 outbuf
CPIN pin 0 50f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(strobe) v(inp) v(inn) v(inp_source) v(inn_source) v(q) v(qb) vdd#branch
tran 0.1n 1400n

let supply = v(vdd)[0]
let half = supply / 2
let period = 125e-9

* Strobe k rises at 20 ns + k periods. Strobe 0 only sets the latch.
let sign = vector(11)
let sign[0] = -1
let sign[1] = 1
let sign[2] = -1
let sign[3] = 1
let sign[4] = -1
let sign[5] = -1
let sign[6] = 1
let sign[7] = 1
let sign[8] = -1
let sign[9] = 1
let sign[10] = -1

* Decision delay, strobe to the output latch, at 1 mV (strobes 1 and 2) and 2 mV (3 and 4)
let delay = vector(5)
let k = 1
while k < 5
  let start = 20e-9 + k * period - 1e-9
  meas tran strobe_edge when v(strobe)=$&half rise=1 td=$&start
  if sign[k] > 0
    meas tran output_edge when v(q)=$&half rise=1 td=$&start
  else
    meas tran output_edge when v(q)=$&half fall=1 td=$&start
  end
  let delay[k] = output_edge - strobe_edge
  let k = k + 1
end
let delay_ns = 1e9 * (delay[1] + delay[2] + abs(delay[1] - delay[2])) / 2
let regeneration_ps = 1e12 * (delay[1] + delay[2] - delay[3] - delay[4]) / 2 / ln(2)

* Decisions at 2 mV, read 50 ns after each strobe
let correct = 0
let k = 3
while k < 11
  let sample_time = 20e-9 + k * period + 50e-9
  meas tran output find v(q) at=$&sample_time
  let decided = (output gt half) * 2 - 1
  let correct = correct + (decided eq sign[k])
  let k = k + 1
end

* Kickback around each strobe, away from the input steps
let kick = abs(v(inp) - v(inp_source))
let kick_negative = abs(v(inn) - v(inn_source))
let kick_difference = abs(v(inp) - v(inn) - v(inp_source) + v(inn_source))
let kickback = 0
let kickback_difference = 0
let k = 1
while k < 11
  let start = 20e-9 + k * period - 5e-9
  let stop = start + 60e-9
  meas tran kick_max max kick from=$&start to=$&stop
  let kickback = (kickback + kick_max + abs(kickback - kick_max)) / 2
  meas tran kick_max max kick_negative from=$&start to=$&stop
  let kickback = (kickback + kick_max + abs(kickback - kick_max)) / 2
  meas tran kick_max max kick_difference from=$&start to=$&stop
  let kickback_difference = (kickback_difference + kick_max + abs(kickback_difference - kick_max)) / 2
  let k = k + 1
end

* Supply power over eight strobe periods
meas tran supply_current avg vdd#branch from=270n to=1270n

let kickback_mv = kickback * 1e3
let kickback_diff_mv = kickback_difference * 1e3
let power_uw = -supply_current * supply * 1e6
echo "delay_ns = $&delay_ns"
echo "regeneration_ps = $&regeneration_ps"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "power_uw = $&power_uw"
echo "correct_decisions = $&correct"
.endc

.end
