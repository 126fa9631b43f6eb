clock_slow: trim search at CLKOUT at 27 C as in the clock bench, then both supplies ramped 0 to 1.2 V in 10 ms and the chopping frequency after the ramp
* The second design review, case 3: a tile's regulator may rise in 10 ms, and
* a start-up that works only through coupling capacitance fails there. The
* search is the clock bench's (benches/clock.sp, runs 1 to 3, kept the same
* line for line); run 4 ramps both supplies and the trim bits from 0 in 10 ms,
* HOLD and TRIMEN at 0, at the corner's temperature, and measures phase
* 1 after the ramp: fchop_slow_khz, 0 when fewer than 10 whole periods follow.
* signoff supplies models, .temp (the row's temperature), params and cells.
* The trim table comes with the readout netlist as .csparam lines (osc_seg_c0
* to osc_seg_c7: R_TH of each code in rhigh segments; osc_search_a and
* osc_search_b: the two codes measured; osc_f_aim_khz), so the netlist is
* included here for them; signoff keeps those lines and drops its subcircuit.
* tests/test_clock_bench.py runs this deck against a behavioural stand-in.
.param vdd = 1.2
.param ocm = 0.6
.csparam vdd_v = {vdd}

* supplies ramp 0 to vdd in 1 us without uic (review R6); HOLD low: the clock runs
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
* trim bits and TRIMEN ramp with the supplies; .control sets their end values with alter
Vt0 trim0 0 pwl(0 0 1u 0)
Vt1 trim1 0 pwl(0 0 1u 0)
Vt2 trim2 0 pwl(0 0 1u 0)
Vten trimen 0 pwl(0 0 1u 0)
* each output drives 10 Mohm || 1 pF to the output common mode (second review, case 5);
* CLKOUT drives a tester's 10 pF
Vocm ocm 0 dc {ocm}
Routp outp ocm 10meg
Coutp outp ocm 1p
Routn outn ocm 10meg
Coutn outn ocm 1p
Cclk clkout 0 10p
* temperature probe: 1 mA into 1 kohm with tc1 = 1e-3 from 27 C, so T = 27 + (V - 1 V) / 1 mV
Itp 0 tp dc 1m
Rtp tp 0 1k tprobe
.model tprobe r (tc1=1e-3 tnom=27)

Xdut vdda vddd 0 inp inn outp outn hold trim0 trim1 trim2 trimen clkout readout
.include $ROOT/build/spice/readout.spice
* Trapezoidal integration rang numerically on the oscillator (a prototype
* run), hence gear. trtol = 1 (ngspice's default is 7, a factor on the
* truncation-error tolerance): with 7, ngspice took steps of 1.6 to 3 ns
* across the logic's edges, and the middle node of a PMOS stack (the clock
* generator's NOR pull-ups, the oscillator's HOLD gating) came out at -2.5
* to -2.9 V, where no device drives it; about one run in ten of the clock
* bench then stopped at a later, quiet time with "timestep too small",
* reporting whichever device or node was last to converge (the bias cell's
* Q1 or Q2, GP, X or CLKOUT). With trtol = 1 those nodes stay within 0.1 V
* of the rails and the six runs that had stopped completed, at 1.6 to 2.2
* times the CPU (tests/misses.md, clock bench numerics). chgtol 1e-15 C
* (1e-16 before trtol 1): ngspice's default of 1e-14 C is more charge than
* the logic's few-fF nodes hold, so their edges escaped the truncation-error
* check. rshunt puts 1 Tohm from every node to ground (1 pA at 1 V, under a
* thousandth of the bias current).
.options method=gear chgtol=1e-15 trtol=1 rshunt=1e12 reltol=2e-3 abstol=1e-11

.control
alter vdet dc = $&chop_vcm_v
alter vref dc = $&chop_vcm_v
* only what the script reads is kept: the runs are long
save v(xdut.ph1) v(clkout) v(tp) v(xdut.x1.a) v(xdut.gp) v(xdut.x1.e2) v(xdut.x1.en1)
* Kept while the current plot is const, so that they outlive every run's plot:
* the trim table, the crossing level (half the supply) and the start-up time
* (edges before it are not counted: the supply ramp).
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
let t_start = $t_start_s
set code_a = "$&osc_search_a"
set code_b = "$&osc_search_b"
set aim_khz = "$&osc_f_aim_khz"
set vdd_s = "$&vdd_v"
set qs_n = "$&bias_qs_n"
set vmid_s = "$&vmid"

* the row's temperature: an op at the deck's own, read from the probe; kept
* in a shell variable, since vectors do not outlive a new plot
op
let t_row = 27 + (v(tp) - 1)/1e-3
set t_row_s = "$&t_row"
echo "temp_row_c = $t_row_s"
set vce_s = 0
set search_ok = 0
set code = $code_a

* run 1 and 2: the two search codes at 27 C with TRIMEN = 1; run 3: the
* chosen code at 27 C (the check); run 4: TRIMEN = 0, the row's temperature,
* the code held (the measurement). Codes go in by alter, the temperature by
* option after any reset; no reset is used (review R12). Search and check
* runs are 60 us: at ss_cold, 27 C, code a (55 kHz) first rises near 21 us
* (the bias cell's start-up, then the oscillator's first cycle from empty
* capacitors) and gives 2 whole periods by 58 us (signoff sim of the readout
* schematic of dbf0fe0 with trtol 7). The step stays at 50 ns: at 100 ns
* ngspice stopped 9 of the 15 rows' runs of the oscillator alone with
* "timestep too small" on the bias cell's Q1 (trtol 7).
foreach run 1 2 3 4
  if $run eq 1
    set code = $code_a
    set tag = a
    set tstop = 60u
  end
  if $run eq 2
    set code = $code_b
    set tag = b
    set tstop = 60u
  end
  if $run eq 3
    set tag = check
    set tstop = 60u
  end
  if $run eq 4
    set tag = slow
    * edges count from the ramp's end; 10 whole periods at 70 kHz, after a
    * first rise within one period, end by 10.16 ms
    set t_start_s = 10e-3
    set tstop = 10.2m
  end
  let t_start = $t_start_s
  if $run lt 4
    option temp=27
    alter @vten[pwl] = [ 0 0 1e-6 $vdd_s ]
    set t_ramp = 1e-6
  else
    option temp=$t_row_s
    alter @vten[pwl] = [ 0 0 10e-3 0 ]
    set t_ramp = 10e-3
    alter @vdda[pwl] = [ 0 0 10e-3 $vdd_s ]
    alter @vddd[pwl] = [ 0 0 10e-3 $vdd_s ]
  end
  * the code's bits (TRIM0 is the least)
  let c = $code
  let b2 = floor(c/4)
  let b1 = floor((c - 4*b2)/2)
  let b0 = c - 4*b2 - 2*b1
  let v2 = b2*vdd_v
  let v1 = b1*vdd_v
  let v0 = b0*vdd_v
  alter @vt2[pwl] = [ 0 0 $t_ramp $&v2 ]
  alter @vt1[pwl] = [ 0 0 $t_ramp $&v1 ]
  alter @vt0[pwl] = [ 0 0 $t_ramp $&v0 ]
  tran 50n $tstop

  * this run's temperature, read back from the probe
  let t_run = 27 + (mean(v(tp)) - 1)/1e-3
  set t_run_s = "$&t_run"
  * the greatest npn13G2 VCE so far: Q1's is A (emitter on VSS), Q2's GP - E2,
  * the start-up's sense QS's EN1 (emitter on VSS), where the netlist has QS
  * (bias_qs_n, from the readout netlist; without it there is no EN1)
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

  * Frequencies: count rising edges after start-up with vectors first, so
  * that a dead clock measures nothing and prints 0; then the mean period
  * over up to 10 whole periods from the first rising edge after t_start
  * (meas, interpolated). The search and check runs need 2 periods at
  * least, the measurement its 10.
  let n = length(time)
  let late = time[1,n-1] gt t_start
  if $run eq 4
    let nmin = 10
  else
    let nmin = 2
  end
  * signal 1: phase 1; signal 2: CLKOUT
  foreach sig 1 2
    if $sig eq 1
      let p = v(xdut.ph1) gt vmid
    else
      let p = v(clkout) gt vmid
    end
    let nrise = floor(mean(((p[1,n-1] - p[0,n-2]) gt 0.5)*late)*(n - 1) + 0.5)
    let nper = nrise - 1
    if nper gt 10
      let nper = 10
    end
    * the first edge is measured whenever there is one, so that a late
    * start shows beside a zero
    let f_khz = 0
    let nlast = nper + 1
    if $sig eq 1
      if nrise ge 1
        meas tran t1_ph1_{$tag}_s when v(xdut.ph1)=$vmid_s rise=1 td=$t_start_s
      end
      if nper ge nmin
        meas tran tn_ph1_{$tag}_s when v(xdut.ph1)=$vmid_s rise=$&nlast td=$t_start_s
        let f_khz = nper/(tn_ph1_{$tag}_s - t1_ph1_{$tag}_s)*1e-3
      end
    else
      if nrise ge 1
        meas tran t1_clk_{$tag}_s when v(clkout)=$vmid_s rise=1 td=$t_start_s
      end
      if nper ge nmin
        meas tran tn_clk_{$tag}_s when v(clkout)=$vmid_s rise=$&nlast td=$t_start_s
        let f_khz = nper/(tn_clk_{$tag}_s - t1_clk_{$tag}_s)*1e-3
      end
    end
    set f{$sig}_s = "$&f_khz"
    set n{$sig}_s = "$&nrise"
  end

  if $run lt 3
    echo "fclk_{$tag}_khz = $f2_s"
    echo "fph_{$tag}_khz = $f1_s"
    echo "temp_search_{$tag}_c = $t_run_s"
    set fclk_{$tag}_s = $f2_s
  end
  if $run eq 3
    echo "fclk_check_khz = $f2_s"
    echo "temp_check_c = $t_run_s"
  end
  if $run eq 4
    echo "fchop_slow_khz = $f1_s"
    * phase 1's rising edges after the ramp: fewer than 11 is why it is 0
    echo "edges_slow_n = $n1_s"
    echo "temp_slow_c = $t_run_s"
  end

  * After both search runs: fit T_half = k R(code) + t_d to the two half
  * periods at CLKOUT (in ms, so that 0.5/T_half is in kHz), predict every
  * code's frequency and take the code nearest the aim in log ratio, the
  * lower code on a tie. A missing frequency or k <= 0 holds code a and
  * prints search_ok = 0.
  if $run eq 2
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
rusage time
.endc
.end
