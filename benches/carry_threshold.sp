comparator threshold in place in the states that set the major carries
* The bottom plates hang on both cdac_drivers, fed by the reference buffer and its bias generator as
* in the macro, and the input is sampled through both sampling switches from 1 kohm. A carry T is set
* at decision 2 (T = 256, 768) or decision 3 (T = 128, 384, 640, 896) with the earlier groups as in T,
* and its neighbours are the final-decision states (decision 10) of codes T and T-1. The threshold of
* a state is the differential top plate at the comparator clock's rising edge at which the decision
* turns.
*
* The search runs in one transient that pauses after every frame, so each input follows from the
* last. A frame samples for one bit clock cycle (two where the input moves by more than 8 LSB), then
* the switch lines take the static state of one or more decisions, one a cycle, and every group
* returns to its reference once the last decision is held. The preamplifier's differential output at
* the latch trip is linear in the plate difference over several LSB, so a line through the two points
* nearest the turn, taken where that output makes the decisions turn, gives the threshold. In a new
* carry the first point and the slope of the same state in the last carry give the first estimate. A threshold stands only once decisions at about
* 0.1 LSB on either side of it (at most 0.15 LSB away) have gone each way. A line that misses the
* bracket of the decisions by more than 0.1 LSB is dropped and the state is bisected.
*
* ngspice gives the operating point's last convergence note as the reason for the first pause.
*
* carry_threshold_lsb is the largest change of threshold between the states of one carry, worst of
* the six carries.
.include cells/ref_buffer.spice
.include build/logic/stdcells.spice

.param vcm=0.8

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vdda vdda 0 {vdda}

* power-down released, references from the reference buffer
vpd pdin 0 0
rpd pdin pd 1k
xpdshift pd pdh pdhb vdd vdda 0 level_shifter cu=6u
xbias pdh iopamp ifollow biasok vdd vdda 0 bias_gen
xokload biasok 0 cparasitic c=5f
vrefin refin 0 0.6
rrefin refin vrefin 1k
xref vrefin iopamp ifollow pd pdh vref1 vref2p vref3p vref4p vref2n vref3n vref4n vdd vdda 0 ref_buffer
xwvref1 vref1 0 cparasitic c=50f

* switch controls from 200 ohm, high for VSS; the control section writes their waveforms
vswp9 swp9in 0 pwl(0 0 1n 0)
vswp8 swp8in 0 pwl(0 0 1n 0)
vswp7 swp7in 0 pwl(0 0 1n 0)
vswp6 swp6in 0 pwl(0 0 1n 0)
vswp5 swp5in 0 pwl(0 0 1n 0)
vswp4 swp4in 0 pwl(0 0 1n 0)
vswp3 swp3in 0 pwl(0 0 1n 0)
vswp2 swp2in 0 pwl(0 0 1n 0)
vswp1 swp1in 0 pwl(0 0 1n 0)
vswn9 swn9in 0 pwl(0 0 1n 0)
vswn8 swn8in 0 pwl(0 0 1n 0)
vswn7 swn7in 0 pwl(0 0 1n 0)
vswn6 swn6in 0 pwl(0 0 1n 0)
vswn5 swn5in 0 pwl(0 0 1n 0)
vswn4 swn4in 0 pwl(0 0 1n 0)
vswn3 swn3in 0 pwl(0 0 1n 0)
vswn2 swn2in 0 pwl(0 0 1n 0)
vswn1 swn1in 0 pwl(0 0 1n 0)
rswp9 swp9in swp9 200
rswp8 swp8in swp8 200
rswp7 swp7in swp7 200
rswp6 swp6in swp6 200
rswp5 swp5in swp5 200
rswp4 swp4in swp4 200
rswp3 swp3in swp3 200
rswp2 swp2in swp2 200
rswp1 swp1in swp1 200
rswn9 swn9in swn9 200
rswn8 swn8in swn8 200
rswn7 swn7in swn7 200
rswn6 swn6in swn6 200
rswn5 swn5in swn5 200
rswn4 swn4in swn4 200
rswn3 swn3in swn3 200
rswn2 swn2in swn2 200
rswn1 swn1in swn1 200

* array and bottom-plate drivers
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 cdac_array
xdriverp swp9 swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1
+ vref1 vref2p vref3p vref4p vdd vdda 0 cdac_driver
xdrivern swn9 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1
+ vref1 vref2n vref3n vref4n vdd vdda 0 cdac_driver

* inputs from 1 kohm
vinp sinp 0 pwl(0 {vcm} 1n {vcm})
vinn sinn 0 pwl(0 {vcm} 1n {vcm})
rinp sinp inp 1k
rinn sinn inn 1k

* sampling switches
vsample samplein 0 pwl(0 0 1n 0)
rsample samplein sample 200
xwsample sample 0 cparasitic c=8f
xswp inp topp sample pd vdd 0 bootstrap_switch
xswn inn topn sample pd vdd 0 bootstrap_switch

* bit clock, high in the first half of each 16.667 ns cycle
vclkb clkbin 0 pulse(0 {vdd} 0 100p 100p 8.233n 16.667n)
rclkb clkbin clkb 100

* clock gate as drawn in sg13g2_nor3_1: CLK is high while the bit clock and SAMPLE are both low
xgp0 gn3 clkb vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp1 gn2 sample gn3 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgp2 clk 0 gn2 vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xgn0 clk clkb 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn1 clk sample 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xgn2 clk 0 0 0 sg13_lv_nmos w=0.77u l=0.13u as=0.262p ad=0.262p ps=2.22u pd=2.22u
xwclk clk 0 cparasitic c=5f

xdut topp topn clk tailen outp outn vdd 0 comparator
* comparator's tail enable as in the macro: SAMPLE through the kit's inverter and two delay cells
xsampleinv sampleb sample vddc 0 sg13g2_inv_1
xtaildly0 tailen0 sampleb vddc 0 sg13g2_dlygate4sd3_1
xtaildly1 tailen tailen0 vddc 0 sg13g2_dlygate4sd3_1

* the top plates have no DC path before the first sample, so the operating point takes a level for them
.ic v(topp)={vcm} v(topn)={vcm}

* register inputs
xlpn yp outp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlpp yp outp vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xlnn yn outn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlnp yn outn vddc vddc sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

.option method=gear

.control
let lsb = 0.9765625m
let tb = 16.667n
let edge = 0.1n
let lag = 0.8n
let vcm = 0.8
let window = 0.15
let aim = 0.1
let maxpoints = 24
let maxframes = 20

* with -D bisect the preamplifier is ignored and each state is bisected on its decisions alone to
* 0.02 LSB, the plain method that the line is checked against
let bisecting = $?bisect
let tstop = 4u
if bisecting
  let window = 0.01
  let aim = 0
  let maxpoints = 30
  let maxframes = 60
  let tstop = 16u
end

* carries in the order run, and the decision that sets each
let carries = vector(6)
let carries[0] = 768
let carries[1] = 256
let carries[2] = 896
let carries[3] = 640
let carries[4] = 384
let carries[5] = 128
let deciding = vector(6)
let deciding[0] = 2
let deciding[1] = 2
let deciding[2] = 3
let deciding[3] = 3
let deciding[4] = 3
let deciding[5] = 3

* line levels of every state (carry, then decision state, code T, code T-1), lines P9 to P1 and N9 to N1,
* and the ideal switched weight in LSB, positive when side P holds more on VSS
define bit(k, g) floor(k/2^g) - 2*floor(k/2^(g+1))
let levels = 0*vector(18*18)
let nominal = 0*vector(18)
let c = 0
while c < 6
  let s = 0
  while s < 3
    let code = carries[c] - (s eq 2)
    let l = 0
    while l < 18
      let g = 9 - (l - 9*floor(l/9))
      let decided = (s gt 0) + (s eq 0)*(g ge (11 - deciding[c]))
      let onp = (l lt 9)*bit(code, g)
      let onn = (l ge 9)*(1 - bit(code, g))
      let levels[(c*3 + s)*18 + l] = decided*(onp + onn)
      let nominal[c*3 + s] = nominal[c*3 + s] + decided*(onp - onn)*2^(g - 1)
      let l = l + 1
    end
    let s = s + 1
  end
  let c = c + 1
end

* points of every state: input, plate (LSB), preamplifier output (V), decision, plate common mode
let inputs = 0*vector(18*maxpoints)
let plates = 0*vector(18*maxpoints)
let outputs = 0*vector(18*maxpoints)
let decisions = 0*vector(18*maxpoints)
let modes = 0*vector(18*maxpoints)
let counts = 0*vector(18)

* per state of the current carry: estimate, bracket, points at the bracket, state of the search
let estimate = 0*vector(3)
let lower = 0*vector(3)
let upper = 0*vector(3)
let ilower = 0*vector(3)
let iupper = 0*vector(3)
let confirmed = 0*vector(3)
let nearest = 0*vector(3)
let fitted = 0*vector(3)
let slopes = 0*vector(3)
let turns = 0*vector(3)
let scale = 1.06
let worst = 0
let worstcarry = 0

* frame plan and line state
let frame = 0*vector(3)
let nframe = 0
let level = 0*vector(18)
let points = 0*vector(8)
let xnow = 0
let cycle = 1
let frames = 0
let cycles = 0
let carryframes = 0
let sampling = 2
let xnext = 0
let half = 0.6

* pause in the first cycle, before any frame
stop when time > 1n
save v(topp) v(topn) v(clk) v(xdut.lp) v(xdut.ln) v(xdut.fp) v(xdut.fn) v(outp) v(outn) v(vdd)
let reached = 0
tran 0.1n $&tstop 0 0.3n
let reached = time[length(time) - 1]
if reached < 0.9n
  echo "error: the transient stopped at $&reached s, before the first frame"
  quit 1
end

let half = v(vdd)[0]/2
let c = 0
while c < 6
  let stateoffset = c*3

  * estimates from the points so far
  let s = 0
  while s < 3
    let base = (stateoffset + s)*maxpoints
    let n = counts[stateoffset + s]
    let lower[s] = -1e9
    let upper[s] = 1e9
    let ilower[s] = -1
    let iupper[s] = -1
    let lowoutput = -1e9
    let highoutput = 1e9
    let i = 0
    while i < n
      let p = plates[base + i]
      let u = outputs[base + i]
      if decisions[base + i] > 0.5
        if p < upper[s]
          let upper[s] = p
          let iupper[s] = i
        end
        if u < highoutput
          let highoutput = u
        end
      else
        if p > lower[s]
          let lower[s] = p
          let ilower[s] = i
        end
        if u > lowoutput
          let lowoutput = u
        end
      end
      let i = i + 1
    end

    * the preamplifier output at which the decision turns: near zero, but the latch adds its own part
    * (up to about 1.5 mV at ss_cold), so it is moved into the range between the highest output decided
    * low and the lowest decided high, starting from the same state's value in the last carry
    if lowoutput < highoutput
      if turns[s] < lowoutput
        let turns[s] = lowoutput
      end
      if turns[s] > highoutput
        let turns[s] = highoutput
      end
    else
      let turns[s] = (lowoutput + highoutput)/2
    end
    * decisions that cross over by up to 0.02 LSB are taken as the turn itself, since the comparator's
    * memory of its last decision moves it by about that much
    let overlap = 0
    if lower[s] >= upper[s]
      if lower[s] - upper[s] > 0.02
        let t = carries[c]
        echo "error: carry $&t state $&s: decisions do not turn once along the plate"
        quit 1
      end
      let overlap = 1
    end

    * line through the points nearest the turn: both sides if seen, else the two closest on one side
    let fitted[s] = 0
    let ia = -1
    let ib = -1
    if ilower[s] ge 0 and iupper[s] ge 0
      let ia = ilower[s]
      let ib = iupper[s]
    else
      if n ge 2
        let edgeplate = lower[s]
        if iupper[s] ge 0
          let edgeplate = upper[s]
        end
        let ia = -1
        let ib = -1
        let da = 1e9
        let db = 1e9
        let i = 0
        while i < n
          let dist = abs(plates[base + i] - edgeplate)
          if dist < da
            let ib = ia
            let db = da
            let ia = i
            let da = dist
          else
            if dist < db
              let ib = i
              let db = dist
            end
          end
          let i = i + 1
        end
      end
    end
    if ia ge 0 and ib ge 0
      let pa = plates[base + ia]
      let pb = plates[base + ib]
      let ua = outputs[base + ia]
      let ub = outputs[base + ib]
      if abs(pb - pa) > 0.02 and (ub - ua)/(pb - pa) > 0
        let estimate[s] = pa + (turns[s] - ua)*(pb - pa)/(ub - ua)
        let slopes[s] = (ub - ua)/(pb - pa)
        let fitted[s] = 1
      end
    end
    if fitted[s] = 0 and n ge 1 and slopes[s] > 0
      let ia = ilower[s]
      if iupper[s] ge 0
        let ia = iupper[s]
      end
      let estimate[s] = plates[base + ia] + (turns[s] - outputs[base + ia])/slopes[s]
      let fitted[s] = 1
    end

    if bisecting
      let fitted[s] = 0
    end

    * decisions overrule the line: a line up to 0.1 LSB outside the bracket is held at its edge, and
    * a state without a line, or with a line further out, is bisected
    if ilower[s] ge 0 and iupper[s] ge 0
      if fitted[s] = 0 or estimate[s] < lower[s] - aim or estimate[s] > upper[s] + aim
        let estimate[s] = (lower[s] + upper[s])/2
      end
      if estimate[s] < lower[s]
        let estimate[s] = lower[s]
      end
      if estimate[s] > upper[s]
        let estimate[s] = upper[s]
      end
    else
      * without a line the search aims at zero, or 1 LSB past a one-sided set of decisions
      if fitted[s] = 0
        let estimate[s] = 0
        if ilower[s] ge 0 and lower[s] > -1
          let estimate[s] = lower[s] + 1
        end
        if iupper[s] ge 0 and upper[s] < 1
          let estimate[s] = upper[s] - 1
        end
      end
      if ilower[s] ge 0 and estimate[s] <= lower[s]
        let estimate[s] = lower[s] + 0.1
      end
      if iupper[s] ge 0 and estimate[s] >= upper[s]
        let estimate[s] = upper[s] - 0.1
      end
    end

    if overlap
      let estimate[s] = (lower[s] + upper[s])/2
    end

    let confirmed[s] = 0
    if ilower[s] ge 0 and iupper[s] ge 0
      if upper[s] - estimate[s] <= window and estimate[s] - lower[s] <= window
        let confirmed[s] = 1
      end
    end
    let nearest[s] = 1e9
    let i = 0
    while i < n
      if abs(plates[base + i] - estimate[s]) < nearest[s]
        let nearest[s] = abs(plates[base + i] - estimate[s])
      end
      let i = i + 1
    end
    let s = s + 1
  end

  * a carry done: print its thresholds and move on
  if confirmed[0] + confirmed[1] + confirmed[2] = 3
    let t = carries[c]
    set tn = "$&t"
    let below = t - 1
    set bn = "$&below"
    let decision = deciding[c]
    set dn = "$&decision"
    let change = vecmax(estimate) - vecmin(estimate)
    let carry{$tn}_decision{$dn}_lsb = estimate[0]
    let carry{$tn}_code{$tn}_lsb = estimate[1]
    let carry{$tn}_code{$bn}_lsb = estimate[2]
    let carry{$tn}_change_lsb = change
    print carry{$tn}_decision{$dn}_lsb carry{$tn}_code{$tn}_lsb carry{$tn}_code{$bn}_lsb carry{$tn}_change_lsb
    let s = 0
    while s < 3
      let base = (stateoffset + s)*maxpoints
      let cm = modes[base + counts[stateoffset + s] - 1]
      let value = estimate[s]
      let below = estimate[s] - lower[s]
      let above = upper[s] - estimate[s]
      let n = counts[stateoffset + s]
      echo "carry $tn state $&s: threshold $&value LSB, decisions turned between -$&below and +$&above LSB, plates at $&cm V, $&n points"
      let s = s + 1
    end
    if change > worst
      let worst = change
      let worstcarry = t
    end

    * weights measured so far set the scale of the next carry's first frame
    let base = stateoffset*maxpoints
    let scale = (inputs[base]/lsb - plates[base])/nominal[stateoffset]
    let c = c + 1
    let carryframes = 0
    continue
  end

  if carryframes ge maxframes
    let t = carries[c]
    echo "error: carry $&t: a threshold not confirmed after $&maxframes frames"
    quit 1
  end

  * next frame: a search over every open state while one has no point near its estimate, else a
  * confirmation of the first open state, with any other open state that its input also serves
  let nframe = 0
  let search = 0
  let s = 0
  while s < 3
    if confirmed[s] = 0 and (counts[stateoffset + s] = 0 or (bisecting = 0 and (nearest[s] > 3 or fitted[s] = 0)))
      let search = 1
    end
    let s = s + 1
  end
  if search
    let total = 0
    let s = 0
    while s < 3
      if confirmed[s] = 0
        let frame[nframe] = s
        let nframe = nframe + 1
        let n = counts[stateoffset + s]
        if n > 0
          let base = (stateoffset + s)*maxpoints + n - 1
          let total = total + inputs[base] + (estimate[s] - plates[base])*lsb
        else
          let total = total + (estimate[s] + nominal[stateoffset + s]*scale)*lsb
        end
      end
      let s = s + 1
    end
    let xnext = total/nframe
  else
    let first = -1
    let s = 0
    while s < 3
      if confirmed[s] = 0 and first < 0
        let first = s
      end
      let s = s + 1
    end
    let side = 1
    if iupper[first] ge 0 and upper[first] - estimate[first] <= window
      let side = -1
    end
    let base = (stateoffset + first)*maxpoints + counts[stateoffset + first] - 1
    let xnext = inputs[base] + (estimate[first] + side*aim - plates[base])*lsb
    let s = 0
    while s < 3
      if confirmed[s] = 0
        let base = (stateoffset + s)*maxpoints + counts[stateoffset + s] - 1
        let offset = plates[base] + (xnext - inputs[base])/lsb - estimate[s]
        let needup = (iupper[s] lt 0) + (iupper[s] ge 0)*(upper[s] - estimate[s] gt window)
        let needdown = (ilower[s] lt 0) + (ilower[s] ge 0)*(estimate[s] - lower[s] gt window)
        let serves = (s eq first) + needup*(offset ge 0.03)*(offset le window) + needdown*(offset le -0.03)*(offset ge -window)
        if serves > 0
          let frame[nframe] = s
          let nframe = nframe + 1
        end
      end
      let s = s + 1
    end
  end

  * one cycle of sampling, two where the input moves far, so the plates keep little of the last sample
  let sampling = 1
  if abs(xnext - xnow) > 8*lsb
    let sampling = 2
  end
  let start = cycle*tb
  let now = start - 0.2n
  let finish = (cycle + sampling + nframe)*tb

  * input steps as the frame starts
  if xnext ne xnow
    let points = vector(6)
    let points[0] = now
    let points[1] = vcm + xnow/2
    let points[2] = start
    let points[3] = vcm + xnow/2
    let points[4] = start + edge
    let points[5] = vcm + xnext/2
    alter @vinp[pwl] = points
    let points[1] = vcm - xnow/2
    let points[3] = vcm - xnow/2
    let points[5] = vcm - xnext/2
    alter @vinn[pwl] = points
    let xnow = xnext
  end

  * SAMPLE high from just after the frame's first bit clock edge to just after the edge that starts
  * the first state, as it follows the register in the macro
  let points = vector(10)
  let points[0] = now
  let points[1] = 0
  let points[2] = start + 0.2n
  let points[3] = 0
  let points[4] = start + 0.2n + edge
  let points[5] = v(vdd)[0]
  let points[6] = start + sampling*tb + 0.2n
  let points[7] = v(vdd)[0]
  let points[8] = start + sampling*tb + 0.2n + edge
  let points[9] = 0
  alter @vsample[pwl] = points

  * switch lines: one state a cycle after the sampling, and every group back on its reference once
  * the last decision is held, so the plates have settled before the next sample
  let l = 0
  foreach line swp9 swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 swn9 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1
    let points = 0*vector(4*(nframe + 1) + 2)
    let points[0] = now
    let points[1] = level[l]*v(vdd)[0]
    let m = 2
    let k = 0
    while k < nframe + 1
      let target = 0
      let at = finish - 1.5n
      if k < nframe
        let target = levels[(stateoffset + frame[k])*18 + l]
        let at = (cycle + sampling + k)*tb + lag
      end
      if target ne level[l]
        let points[m] = at
        let points[m + 1] = level[l]*v(vdd)[0]
        let points[m + 2] = at + edge
        let points[m + 3] = target*v(vdd)[0]
        let m = m + 4
        let level[l] = target
      end
      let k = k + 1
    end
    if m > 2
      let points = points[0, m - 1]
      alter @v{$line}[pwl] = points
    end
    let l = l + 1
  end

  let t = carries[c]
  let millivolts = xnow*1e3
  let statelist = frame[0, nframe - 1]
  echo "frame $&frames: carry $&t, input $&millivolts mV, $&sampling sampling cycles, states $&statelist"

  let pause = finish - 0.2n
  delete all
  stop when time > $&pause
  let reached = 0
  resume
  let reached = time[length(time) - 1]
  if reached < pause - 1n
    echo "error: the transient ended at $&reached s, before the frame's end"
    quit 1
  end

  * each decision: plate difference and common mode at the clock edge, preamplifier output at the
  * latch trip, and the held decision just after it
  let latch = v(xdut.lp) + v(xdut.ln)
  let k = 0
  while k < nframe
    let s = frame[k]
    let decisioncycle = cycle + sampling + k
    let from = decisioncycle*tb + 1n
    let due = (decisioncycle + 1)*tb - 3n
    meas tran clockedge when v(clk)=$&half rise=1 td=$&from
    meas tran topp_at find v(topp) at=$&clockedge
    meas tran topn_at find v(topn) at=$&clockedge
    meas tran trip when latch=$&half rise=1 td=$&clockedge
    if trip > due
      let t = carries[c]
      echo "error: carry $&t state $&s: the latch tripped at $&trip s, past its cycle"
      quit 1
    end
    meas tran fp_at find v(xdut.fp) at=$&trip
    meas tran fn_at find v(xdut.fn) at=$&trip
    let read = trip + 1.4n
    meas tran outp_at find v(outp) at=$&read
    meas tran outn_at find v(outn) at=$&read
    let index = (stateoffset + s)*maxpoints + counts[stateoffset + s]
    let inputs[index] = xnow
    let plates[index] = (topp_at - topn_at)/lsb
    let outputs[index] = fp_at - fn_at
    let decisions[index] = outp_at gt outn_at
    let modes[index] = (topp_at + topn_at)/2
    let counts[stateoffset + s] = counts[stateoffset + s] + 1
    if counts[stateoffset + s] ge maxpoints
      let t = carries[c]
      echo "error: carry $&t state $&s: more than $&maxpoints points"
      quit 1
    end
    let k = k + 1
  end
  unlet latch

  let cycle = cycle + sampling + nframe
  let frames = frames + 1
  let cycles = cycles + sampling + nframe
  let carryframes = carryframes + 1
end

let carry_threshold_lsb = worst
print frames cycles worstcarry
print carry_threshold_lsb
rusage all
.endc

.end
