clock: trim search at CLKOUT at 27 C in one run, then the chopping frequency and the phases' non-overlap at the row's temperature with the code held
* signoff supplies models, .temp (the row's temperature), params and cells.
* The readout netlist is included for its .csparam trim table (R_TH of each
* code in segments, the two search codes, the aim); signoff keeps those lines
* and drops the subcircuit. tests/test_clock_bench.py runs this deck on a
* behavioural stand-in.
.param vdd = 1.2
.param ocm = 0.6
.csparam vdd_v = {vdd}

* SUPPLIES AND PINS
* supplies ramp from 0 in 1 us without uic; HOLD low, the clock runs
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vhold hold 0 dc 0
* detector: its source S through 100 kohm to INP, INN on its DC reference,
* both at V_CM (set in .control from the readout netlist's chop_vcm_v).
* Cdet stands for the detector's and its wiring's capacitance: without it
* ngspice stopped runs of the fault nonoverlap_shorted on node INP, where
* the overlapping phases' switches kick a node of a few fF behind 100 kohm.
Vdet det 0 dc 0
Rdet det inp 100k
Cdet inp 0 1p
Vref inn 0 dc 0
* trim bits and TRIMEN: .control writes their waveforms with alter
Vt0 trim0 0 pwl(0 0 1u 0)
Vt1 trim1 0 pwl(0 0 1u 0)
Vt2 trim2 0 pwl(0 0 1u 0)
Vten trimen 0 pwl(0 0 1u 0)
* output load of every readout bench; CLKOUT drives a tester's 10 pF
Vocm ocm 0 dc {ocm}
Routp outp ocm 10meg
Coutp outp ocm 1p
Routn outn ocm 10meg
Coutn outn ocm 1p
Cclk clkout 0 10p
* temperature probe: T = 27 + (V - 1 V) / 1 mV
Itp 0 tp dc 1m
Rtp tp 0 1k tprobe
.model tprobe r (tc1=1e-3 tnom=27)

Xdut vdda vddd 0 inp inn outp outn hold trim0 trim1 trim2 trimen clkout readout
.include $ROOT/build/spice/readout.spice
* Trapezoidal integration rang numerically on the oscillator's latch
* (doc/oscillator.md), so gear. The tolerances are not ngspice's defaults:
* ngspice stops a run with "timestep too small" once a Newton iterate of a
* rejected step holds NaN (doc/clock.md, numerics). With default trtol and
* chgtol 11 of 60 runs of the design and the three clock faults stopped;
* with the set below 1 of 60 (CI of a42e8e5). trtol 1 and chgtol 1e-15 C
* keep the truncation-error check on the logic's few-fF nodes, which
* ngspice's 1e-14 C leaves out; rshunt puts 1 Tohm from every node to ground.
.options method=gear chgtol=1e-15 trtol=1 rshunt=1e12 reltol=2e-3 abstol=1e-11

* Each transient ends (ngspice's autostop) once P1 has risen 12 times after
* 3 us, one more than the measurement's 10 whole cycles need, and phase 1
* 4 times after 61 us, so that CLKOUT has risen 3 times in code b's window;
* a dead or slow clock runs to the transient's end.
.param stop_level = {vdd/2}
.meas tran stop_cycles_s when v(xdut.p1)=stop_level rise=12 td=3u
.meas tran stop_search_s when v(xdut.ph1)=stop_level rise=4 td=61u

.control
set autostop
alter vdet dc = $&chop_vcm_v
alter vref dc = $&chop_vcm_v
save v(xdut.ph1) v(clkout) v(tp) v(xdut.x1.a) v(xdut.gp) v(xdut.x1.e2) v(xdut.x1.en1) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b) i(vddd)
* the middle nets of the logic's series stacks, and the long inverters' outputs
save v(xdut.x3.nm1) v(xdut.x3.nm2) v(xdut.x2.mq) v(xdut.x2.mb1) v(xdut.x2.mb2) v(xdut.x2.mh) v(xdut.x2.mc) v(xdut.x3.e1) v(xdut.x3.e2)
* trim table, crossing level and start time: kept while the plot is const
let seg = vector(8)
let seg[0] = osc_seg_c0
let seg[1] = osc_seg_c1
let seg[2] = osc_seg_c2
let seg[3] = osc_seg_c3
let seg[4] = osc_seg_c4
let seg[5] = osc_seg_c5
let seg[6] = osc_seg_c6
let seg[7] = osc_seg_c7
let vmid = vdd_v/2
set t_start_s = 3e-6
set code_a = "$&osc_search_a"
set code_b = "$&osc_search_b"
set aim_khz = "$&osc_f_aim_khz"
set vdd_s = "$&vdd_v"
set qs_n = "$&bias_qs_n"
set vmid_s = "$&vmid"
* Code a runs until t_ab, code b after it. At ss_cold, 27 C, code a gives
* its second whole period by 58 us; code b's periods are counted from 1 us
* after the step, and at ss_cold it needs some 40 us for two of them.
set t_ab_s = 60e-6
set t_b_s = 61e-6
set t_search_s = 115e-6

* row temperature: an op at the deck's own, read from the probe
op
let t_row = 27 + (v(tp) - 1)/1e-3
set t_row_s = "$&t_row"
echo "temp_row_c = $t_row_s"
set vce_s = 0
set search_ok = 0
set code = $code_a

* Run 1 is the search at 27 C with TRIMEN = 1, run 2 the measurement at
* the row's temperature with TRIMEN = 0 and the chosen code. The code goes
* in by alter and the temperature by option; no reset is used, since it
* puts the temperature back to the deck's.
foreach run 1 2
  * bits of the codes (TRIM0 is the least)
  let ca = $code_a
  let cb = $code
  if $run eq 1
    let cb = $code_b
  end
  let a2 = floor(ca/4)*vdd_v
  let a1 = floor((ca - 4*floor(ca/4))/2)*vdd_v
  let a0 = (ca - 2*floor(ca/2))*vdd_v
  let b2 = floor(cb/4)*vdd_v
  let b1 = floor((cb - 4*floor(cb/4))/2)*vdd_v
  let b0 = (cb - 2*floor(cb/2))*vdd_v
  if $run eq 1
    option temp=27
    alter @vten[pwl] = [ 0 0 1e-6 $vdd_s ]
    alter @vt2[pwl] = [ 0 0 1e-6 $&a2 $t_ab_s $&a2 $t_b_s $&b2 ]
    alter @vt1[pwl] = [ 0 0 1e-6 $&a1 $t_ab_s $&a1 $t_b_s $&b1 ]
    alter @vt0[pwl] = [ 0 0 1e-6 $&a0 $t_ab_s $&a0 $t_b_s $&b0 ]
    tran 50n $t_search_s
  else
    option temp=$t_row_s
    alter @vten[pwl] = [ 0 0 1e-6 0 ]
    alter @vt2[pwl] = [ 0 0 1e-6 $&b2 ]
    alter @vt1[pwl] = [ 0 0 1e-6 $&b1 ]
    alter @vt0[pwl] = [ 0 0 1e-6 $&b0 ]
    * phase 1 first rises by 20 us at every corner; 10 periods at 70 kHz,
    * the row's least, end near 163 us
    tran 50n 170u
  end

  let t_run = 27 + (mean(v(tp)) - 1)/1e-3
  set t_run_s = "$&t_run"
  * greatest npn13G2 VCE: Q1's A, Q2's GP - E2, and the start-up's sense
  * QS's EN1 where the netlist has QS (bias_qs_n)
  let vq1 = vecmax(v(xdut.x1.a))
  let vq2 = vecmax(v(xdut.gp) - v(xdut.x1.e2))
  let vq3 = 0
  if $qs_n gt 0
    let vq3 = vecmax(v(xdut.x1.en1))
  end
  let vq = (vq1 + vq2 + abs(vq1 - vq2))/2
  let vq = (vq + vq3 + abs(vq - vq3))/2
  let vce = ($vce_s + vq + abs($vce_s - vq))/2
  set vce_s = "$&vce"

  * Frequencies: rising edges in each window are counted with vectors first,
  * so that a dead clock measures nothing and prints 0; then the mean period
  * over up to 10 whole periods from the window's first rising edge. A
  * search window needs 2 periods, the measurement 10.
  let n = length(time)
  if $run eq 1
    set windows = ( 1 2 )
  else
    set windows = ( 3 )
  end
  foreach w $windows
    if $w eq 1
      set tag = a
      set td_s = $t_start_s
      set te_s = $t_ab_s
      let nmin = 2
    end
    if $w eq 2
      set tag = b
      set td_s = $t_b_s
      set te_s = $t_search_s
      let nmin = 2
    end
    if $w eq 3
      set tag = meas
      set td_s = $t_start_s
      set te_s = 1
      let nmin = 10
    end
    let inwin = (time[1,n-1] gt $td_s)*(time[1,n-1] lt $te_s)
    * signal 1: phase 1; signal 2: CLKOUT
    foreach sig 1 2
      if $sig eq 1
        let p = v(xdut.ph1) gt vmid
      else
        let p = v(clkout) gt vmid
      end
      let nrise = floor(mean(((p[1,n-1] - p[0,n-2]) gt 0.5)*inwin)*(n - 1) + 0.5)
      let nper = nrise - 1
      if nper gt 10
        let nper = 10
      end
      let f_khz = 0
      let nlast = nper + 1
      * the first edge is measured whenever there is one, so that a late
      * start shows beside a zero
      if $sig eq 1
        if nrise ge 1
          meas tran t1_ph1_{$tag}_s when v(xdut.ph1)=$vmid_s rise=1 td=$td_s
        end
        if nper ge nmin
          meas tran tn_ph1_{$tag}_s when v(xdut.ph1)=$vmid_s rise=$&nlast td=$td_s
          let f_khz = nper/(tn_ph1_{$tag}_s - t1_ph1_{$tag}_s)*1e-3
          if $w eq 3
            meas tran idd_{$tag}_a avg i(vddd) from=t1_ph1_{$tag}_s to=tn_ph1_{$tag}_s
            let idd_ua = -idd_{$tag}_a*1e6
            set idd_s = "$&idd_ua"
          end
        end
      else
        if nrise ge 1
          meas tran t1_clk_{$tag}_s when v(clkout)=$vmid_s rise=1 td=$td_s
        end
        if nper ge nmin
          meas tran tn_clk_{$tag}_s when v(clkout)=$vmid_s rise=$&nlast td=$td_s
          let f_khz = nper/(tn_clk_{$tag}_s - t1_clk_{$tag}_s)*1e-3
        end
      end
      set f{$sig}_s = "$&f_khz"
      set n{$sig}_s = "$&nrise"
    end
    if $w eq 3
      set wr_singlescale
      set wr_vecnames
      wrdata phases.txt v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
      echo "phases_t_start_s = $t_start_s"
      echo "vdd_v = $vdd_s"
      let clk_max = vecmax(v(clkout))
      echo "fchop_khz = $f1_s"
      * fewer than 11 rising edges is why fchop_khz is 0
      echo "edges_meas_n = $n1_s"
      echo "clkout_max_v = $&clk_max"
      echo "temp_meas_c = $t_run_s"
      * rail excursions after the supply ramp: the stacks' middle nets, the
      * long inverters' outputs
      let late = time gt 1.1e-6
      let lo = 0
      let hi = 0
      foreach node xdut.x3.nm1 xdut.x3.nm2 xdut.x2.mq xdut.x2.mb1 xdut.x2.mb2 xdut.x2.mh xdut.x2.mc
        let lo = (lo + vecmin(v($node)*late) - abs(lo - vecmin(v($node)*late)))/2
        let hi = (hi + vecmax((v($node) - vdd_v)*late) + abs(hi - vecmax((v($node) - vdd_v)*late)))/2
      end
      echo "stack_below_vss_v = $&lo"
      echo "stack_above_vdd_v = $&hi"
      let elo = vecmin(v(xdut.x3.e1)*late)
      let elo = (elo + vecmin(v(xdut.x3.e2)*late) - abs(elo - vecmin(v(xdut.x3.e2)*late)))/2
      echo "e_below_vss_v = $&elo"
      * readout's I(VDDD) over the same whole periods; 0 on a dead clock
      if $f1_s eq 0
        set idd_s = 0
      end
      echo "idd_ua = $idd_s"
    else
      echo "fclk_{$tag}_khz = $f2_s"
      echo "fph_{$tag}_khz = $f1_s"
      set fclk_{$tag}_s = $f2_s
    end
  end

  * After the search: fit T_half = k R(code) + t_d through the two codes'
  * half periods at CLKOUT (in ms, so that 0.5/T_half is in kHz), predict
  * every code and take the one nearest the aim in log ratio, the lower
  * code on a tie. A missing frequency or k <= 0 holds code a with
  * search_ok = 0.
  if $run eq 1
    echo "temp_search_c = $t_run_s"
    let fa = $fclk_a_s
    let fb = $fclk_b_s
    if fa gt 0
      if fb gt 0
        let ta = 0.5/fa
        let tb = 0.5/fb
        let k = (ta - tb)/(seg[$code_a] - seg[$code_b])
        let t_d = ta - k*seg[$code_a]
        if k gt 0
          set search_ok = 1
        end
      end
    end
    if $search_ok eq 1
      let best = 1e30
      foreach cc 0 1 2 3 4 5 6 7
        let th = k*seg[$cc] + t_d
        if th gt 0
          let err = abs(ln(0.5/th/$aim_khz))
          if err lt best
            let best = err
            set code = $cc
          end
        end
      end
    else
      set code = $code_a
    end
    echo "search_ok = $search_ok"
    echo "code_chosen = $code"
  end
end
echo "vce_max_v = $vce_s"
rusage time totiter traniter tranpoints
.endc
.end
