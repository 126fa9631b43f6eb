clock_pulses: rises of each chopper drive a period, readout's blocks on their extracted netlists at the sizing's trim code
* signoff supplies models, .temp, params and cells. readout_blocks is
* readout's wiring, through which signoff gives every block its extracted
* netlist; readout's netlist is included for its .csparam lines.
.param vdd = 1.2
.param ocm = 0.6
.csparam vdd_v = {vdd}
.csparam res_rsh = {rsh_rhigh}
.csparam cap_scale = {cap_cpara}

* SUPPLIES AND PINS
* supplies ramp from 0 in 1 us without uic; HOLD and TRIMEN low
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vhold hold 0 dc 0
Vten trimen 0 dc 0
Vt0 trim0 0 pwl(0 0 1u 0)
Vt1 trim1 0 pwl(0 0 1u 0)
Vt2 trim2 0 pwl(0 0 1u 0)
* detector and loads as in the clock bench; V_CM set in .control
Vdet det 0 dc 0
Rdet det inp 100k
Cdet inp 0 1p
Vref inn 0 dc 0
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

Xdut vdda vddd 0 inp inn outp outn hold trim0 trim1 trim2 trimen clkout readout_blocks
.include $ROOT/build/spice/readout.spice
.include $ROOT/build/spice/readout_blocks.spice
* the clock bench's options (benches/clock.sp says why)
.options method=gear chgtol=1e-15 trtol=1 rshunt=1e12 reltol=2e-3 abstol=1e-11

* the transient ends (ngspice's autostop) at phase 1's 6th rise after 20 us
.param stop_level = {vdd/2}
.meas tran stop_cycles_s when v(xdut.ph1)=stop_level rise=6 td=20u

.control
set autostop
alter vdet dc = $&chop_vcm_v
alter vref dc = $&chop_vcm_v
save v(xdut.ph1) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(tp)
.include $ROOT/benches/trim_code.inc

* whole periods of PH1 from its first rise after 20 us, up to 5; 5 periods
* at 40 kHz end by 170 us
tran 50n 200u
let t_run = 27 + (mean(v(tp)) - 1)/1e-3
echo "temp_c = $&t_run"
let vmid = vdd_v/2
set vmid_s = "$&vmid"
let n = length(time)
let tail = time[1,n-1]
let p = v(xdut.ph1) gt vmid
let nrise = floor(mean(((p[1,n-1] - p[0,n-2]) gt 0.5)*(tail gt 20e-6))*(n - 1) + 0.5)
let nper = nrise - 1
if nper gt 5
  let nper = 5
end
let f_khz = 0
* each drive's rises over the whole periods: one a period for a two-phase
* clock; 0 where fewer than 4 periods ran
if nper ge 4
  let nlast = nper + 1
  meas tran t_first_s when v(xdut.ph1)=$vmid_s rise=1 td=20e-6
  meas tran t_last_s when v(xdut.ph1)=$vmid_s rise=$&nlast td=20e-6
  let f_khz = nper/(t_last_s - t_first_s)*1e-3
  let inwin = (tail gt t_first_s)*(tail le t_last_s)
  foreach sig p1 p1b p2 p2b
    let q = v(xdut.$sig) gt vmid
    let k = floor(mean(((q[1,n-1] - q[0,n-2]) gt 0.5)*inwin)*(n - 1) + 0.5)
    let r = k/nper
    echo "{$sig}_rises = $&r"
  end
else
  foreach sig p1 p1b p2 p2b
    echo "{$sig}_rises = 0"
  end
end
echo "periods_n = $&nper"
echo "fchop_khz = $&f_khz"
rusage time totiter traniter tranpoints
.endc
.end
