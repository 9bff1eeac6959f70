trestle-if clock generator bench

.param tclk=62.5n trelease=60n tfirst=82.5n

* Supplies: the clock generator alone, and its loads on their own
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* CLK through 200 ohm with 150 ps edges, RSTN released while CLK is low
VCLK clk_source 0 pulse(0 {vdd} 20n 150p 150p {tclk/2-150p} {tclk})
RCLK clk_source clk 200
VRST rstn_source 0 pwl(0 0 {trelease} 0 {trelease+150p} {vdd})
RRST rstn_source rstn 200

XDUT clk rstn pa1 pa1n pa1e pa2 pa2n stra pb1 pb1n pb1e pb2 pb2n strb dphase vdd 0 clockgen

* Phase line loads, estimates: the switch gates from the switch cells' own
* bench at tt, 20 fF of wire and about 5 fF of CMFB and dummy switches a line
CPA1 pa1 0 68f
CPA1N pa1n 0 75f
CPA1E pa1e 0 44f
CPA2 pa2 0 90f
CPA2N pa2n 0 46f
CPB1 pb1 0 68f
CPB1N pb1n 0 75f
CPB1E pb1e 0 44f
CPB2 pb2 0 90f
CPB2N pb2n 0 46f

* Comparators on the strobes, inputs held a little apart
VINP inp 0 {vcm+0.01}
VINN inn 0 {vcm}
XCMPA inp inn stra rstn qa qba vddl 0 comparator
XCMPB inp inn strb rstn qb qbb vddl 0 comparator
CQA qa 0 10f
CQBA qba 0 10f
CQB qb 0 10f
CQBB qbb 0 10f

* DPHASE into an output buffer and the pin
XPIN dphase dphase_pin vddl 0 outbuf
CPIN dphase_pin 0 50f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(pa1) v(pa1n) v(pa1e) v(pa2) v(pa2n) v(pb1) v(pb1n) v(pb1e) v(pb2) v(pb2n) v(stra) v(strb) vdd#branch
* The operating point fails to converge at ss_cold, so we start from zero with uic.
* The cell then powers up under reset, which the first_sample figure also checks.
tran 0.1n 560n uic

define larger(first_value, second_value) (first_value + second_value + abs(first_value - second_value)) / 2
define smaller(first_value, second_value) (first_value + second_value - abs(first_value - second_value)) / 2
let supply = v(vdd)[0]
let half = supply / 2
let tclk = 62.5e-9
let tfirst = 82.5e-9
let misplaced = 0
let gap = 1
let lead = 1
let sample_a = vector(4)
let sample_b = vector(4)

* Phase edges: CLK edges 1, 3, 5 and 7 end A's sampling and B's transfer, 2, 4, 6 and 8 the reverse
let j = 0
while j < 4
  let start_a = tfirst + 2 * j * tclk - 3e-9
  let start_b = start_a + tclk
  let t = vector(20) * 0
  meas tran edge when v(pa1)=$&half fall=1 td=$&start_a
  let t[0] = edge
  meas tran edge when v(pa1n)=$&half rise=1 td=$&start_a
  let t[1] = edge
  meas tran edge when v(pa2)=$&half rise=1 td=$&start_a
  let t[2] = edge
  meas tran edge when v(pa2n)=$&half fall=1 td=$&start_a
  let t[3] = edge
  meas tran edge when v(pa1e)=$&half fall=1 td=$&start_a
  let t[4] = edge
  meas tran edge when v(pb2)=$&half fall=1 td=$&start_a
  let t[5] = edge
  meas tran edge when v(pb2n)=$&half rise=1 td=$&start_a
  let t[6] = edge
  meas tran edge when v(pb1)=$&half rise=1 td=$&start_a
  let t[7] = edge
  meas tran edge when v(pb1n)=$&half fall=1 td=$&start_a
  let t[8] = edge
  meas tran edge when v(pb1e)=$&half rise=1 td=$&start_a
  let t[9] = edge
  meas tran edge when v(pa2)=$&half fall=1 td=$&start_b
  let t[10] = edge
  meas tran edge when v(pa2n)=$&half rise=1 td=$&start_b
  let t[11] = edge
  meas tran edge when v(pa1)=$&half rise=1 td=$&start_b
  let t[12] = edge
  meas tran edge when v(pa1n)=$&half fall=1 td=$&start_b
  let t[13] = edge
  meas tran edge when v(pa1e)=$&half rise=1 td=$&start_b
  let t[14] = edge
  meas tran edge when v(pb1)=$&half fall=1 td=$&start_b
  let t[15] = edge
  meas tran edge when v(pb1n)=$&half rise=1 td=$&start_b
  let t[16] = edge
  meas tran edge when v(pb1e)=$&half fall=1 td=$&start_b
  let t[17] = edge
  meas tran edge when v(pb2)=$&half rise=1 td=$&start_b
  let t[18] = edge
  meas tran edge when v(pb2n)=$&half fall=1 td=$&start_b
  let t[19] = edge
  let k = 0
  while k < 20
    if t[k] > start_a + 2 * tclk
      let misplaced = misplaced + 1
    end
    let k = k + 1
  end
  let gap = smaller(gap, smaller(t[2], t[3]) - larger(t[0], t[1]))
  let gap = smaller(gap, smaller(smaller(t[7], t[8]), t[9]) - larger(t[5], t[6]))
  let gap = smaller(gap, smaller(smaller(t[12], t[13]), t[14]) - larger(t[10], t[11]))
  let gap = smaller(gap, smaller(t[18], t[19]) - larger(t[15], t[16]))
  let lead = smaller(lead, t[0] - t[4])
  let lead = smaller(lead, t[15] - t[17])
  let sample_a[j] = t[4]
  let sample_b[j] = t[17]
  let j = j + 1
end

* Spacing of consecutive sampling edges
let skew = 0
let j = 0
while j < 4
  let skew = larger(skew, abs(sample_b[j] - sample_a[j] - tclk))
  if j < 3
    let skew = larger(skew, abs(sample_a[j + 1] - sample_b[j] - tclk))
  end
  let j = j + 1
end

* First sample after release
meas tran first_a when v(pa1e)=$&half fall=1 td=60n
meas tran first_b when v(pb1e)=$&half fall=1 td=60n
let first_sample = first_a lt first_b

* Strobes: four each after release, STRB at odd edges and STRA at even ones
let threshold = 0.25 * supply
let points = length(v(stra))
let above = v(stra) gt threshold
let change = above[1,points-1] - above[0,points-2]
let rises_a = floor(mean(change gt 0) * (points - 1) + 0.5)
let above = v(strb) gt threshold
let change = above[1,points-1] - above[0,points-2]
let rises_b = floor(mean(change gt 0) * (points - 1) + 0.5)
meas tran strobe_a when v(stra)=$&threshold rise=1 td=60n
meas tran strobe_b when v(strb)=$&threshold rise=1 td=60n
let strobe_glitches = abs(rises_a - 4) + abs(rises_b - 4)
* Each strobe waits for its path's P2 to fall, which is 2.1 ns after the CLK
* edge at ss_cold, so the window that names the edge is 5 ns wide.
let strobe_glitches = strobe_glitches + (abs(strobe_a - tfirst - tclk) gt 5e-9) + (abs(strobe_b - tfirst) gt 5e-9)

* Strobe after the transfer: each strobe against the moment its path's
* transfer switches are off (P2 under 10% and P2N over 90% of the supply)
let strobe_lag = 1
let low = 0.1 * supply
let high = 0.9 * supply
let k = 1
while k < 5
  meas tran strobe_at when v(stra)=$&threshold rise=$&k td=60n
  meas tran off_n when v(pa2)=$&low fall=$&k td=60n
  meas tran off_p when v(pa2n)=$&high rise=$&k td=60n
  let strobe_lag = smaller(strobe_lag, strobe_at - larger(off_n, off_p))
  meas tran strobe_at when v(strb)=$&threshold rise=$&k td=60n
  meas tran off_n when v(pb2)=$&low fall=$&k td=60n
  meas tran off_p when v(pb2n)=$&high rise=$&k td=60n
  let strobe_lag = smaller(strobe_lag, strobe_at - larger(off_n, off_p))
  let k = k + 1
end

* Supply power over three path periods
meas tran supply_current avg vdd#branch from=80n to=455n

* Slowest phase edge, 10 to 90 percent
let edge_slowest = 0
let bottom = 0.1 * supply
let top = 0.9 * supply
foreach node pa1 pa1n pa1e pa2 pa2n pb1 pb1n pb1e pb2 pb2n
  meas tran edge trig v($node) val=$&bottom rise=1 td=60n targ v($node) val=$&top rise=1 td=60n
  let edge_slowest = larger(edge_slowest, edge)
  meas tran edge trig v($node) val=$&top fall=1 td=60n targ v($node) val=$&bottom fall=1 td=60n
  let edge_slowest = larger(edge_slowest, edge)
end

let gap_ns = gap * 1e9
let early_ns = lead * 1e9
let skew_ps = skew * 1e12
let power_uw = -supply_current * supply * 1e6
let edge_ps = edge_slowest * 1e12
let strobe_lag_ps = strobe_lag * 1e12
echo "misplaced_edges = $&misplaced"
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "skew_ps = $&skew_ps"
echo "first_sample = $&first_sample"
echo "strobe_glitches = $&strobe_glitches"
echo "power_uw = $&power_uw"
echo "edge_ps = $&edge_ps"
echo "strobe_lag_ps = $&strobe_lag_ps"

* ngspice keeps no CPU time in a vector, so we ask ps for the simulator's own
* (the parent of this shell), in whole seconds
shell grep PPid /proc/self/status | grep -o [0-9][0-9]* | xargs ps --no-headers -o ppid -p | xargs ps --no-headers -o times -p | xargs echo cpu_s "="
.endc

.end
