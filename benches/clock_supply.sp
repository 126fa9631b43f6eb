clock_supply: supply current of the clock path, each block on its own VDDD source, at the sizing's trim code
* signoff supplies models, .temp, params and cells. The readout netlist is
* included for its .csparam lines (the sizing's code for each res and cap
* corner) and its .param clk_load_m (the drives' gate-load stand-ins).
.param vdd = 1.2
.csparam vdd_v = {vdd}
* the corner, from the kit's parameters
.csparam res_rsh = {rsh_rhigh}
.csparam cap_scale = {cap_cpara}

* SUPPLIES AND PINS
* supplies ramp from 0 in 1 us without uic; HOLD and TRIMEN low
Vbias vbias 0 pwl(0 0 1u {vdd})
Vosc vosc 0 pwl(0 0 1u {vdd})
Vclk vclk 0 pwl(0 0 1u {vdd})
Vhold hold 0 dc 0
Vten trimen 0 dc 0
Vt0 trim0 0 pwl(0 0 1u 0)
Vt1 trim1 0 pwl(0 0 1u 0)
Vt2 trim2 0 pwl(0 0 1u 0)
Cclk clkout 0 10p
* temperature probe: T = 27 + (V - 1 V) / 1 mV
Itp 0 tp dc 1m
Rtp tp 0 1k tprobe
.model tprobe r (tc1=1e-3 tnom=27)

* THE CLOCK PATH, WIRED AS IN READOUT
Xb ib vbias 0 gp bias
Xo vosc 0 gp hold trim0 trim1 trim2 trimen clkout ph1 oscillator
Xc vclk 0 gp ph1 p1 p1b p2 p2b clkgen
* the drives' gate-load stand-ins; the PMOS ones on the clock generator's supply
XLP1 0 p1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m={clk_load_m}
XLP2 0 p2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m={clk_load_m}
XLP1B vclk p1b vclk vclk sg13_lv_pmos w=2u l=0.5u ng=1 m={clk_load_m}
XLP2B vclk p2b vclk vclk sg13_lv_pmos w=2u l=0.5u ng=1 m={clk_load_m}
.include $ROOT/build/spice/readout.spice
* the clock bench's options (benches/clock.sp says why)
.options method=gear chgtol=1e-15 trtol=1 rshunt=1e12 reltol=2e-3 abstol=1e-11
* the transient ends (ngspice's autostop) at phase 1's 11th rise after 3 us
.param stop_level = {vdd/2}
.meas tran stop_cycles_s when v(ph1)=stop_level rise=11 td=3u

.control
set autostop
save v(ph1) v(tp) v(xb.a) v(gp) v(xb.e2) i(vbias) i(vosc) i(vclk)
if bias_qs_n gt 0
  save v(xb.en1)
end
.include $ROOT/benches/trim_code.inc

* 10 whole periods from the first rising edge of phase 1 after 3 us; the
* 11th edge comes by 163 us at 70 kHz, and the run ends there
tran 50n 170u
let t_run = 27 + (mean(v(tp)) - 1)/1e-3
echo "temp_c = $&t_run"
let vmid = vdd_v/2
set vmid_s = "$&vmid"
let n = length(time)
let p = v(ph1) gt vmid
let nrise = floor(mean(((p[1,n-1] - p[0,n-2]) gt 0.5)*(time[1,n-1] gt 3e-6))*(n - 1) + 0.5)
let f_khz = 0
let ib = 0
let io = 0
let ic = 0
if nrise ge 11
  meas tran t1_s when v(ph1)=$vmid_s rise=1 td=3e-6
  meas tran t11_s when v(ph1)=$vmid_s rise=11 td=3e-6
  let f_khz = 10/(t11_s - t1_s)*1e-3
  meas tran ib_a avg i(vbias) from=t1_s to=t11_s
  meas tran io_a avg i(vosc) from=t1_s to=t11_s
  meas tran ic_a avg i(vclk) from=t1_s to=t11_s
  let ib = -ib_a*1e6
  let io = -io_a*1e6
  let ic = -ic_a*1e6
end
echo "fchop_khz = $&f_khz"
* a clock off the specification's window reads 1000 uA on every block
if f_khz lt 70
  let ib = 1000
  let io = 1000
  let ic = 1000
end
if f_khz gt 130
  let ib = 1000
  let io = 1000
  let ic = 1000
end
let isum = ib + io + ic
echo "idd_bias_ua = $&ib"
echo "idd_osc_ua = $&io"
echo "idd_clk_ua = $&ic"
echo "idd_sum_ua = $&isum"
* greatest npn13G2 VCE: Q1's A, Q2's GP - E2, the sense QS's EN1
let vq1 = vecmax(v(xb.a))
let vq2 = vecmax(v(gp) - v(xb.e2))
let vq3 = 0
if bias_qs_n gt 0
  let vq3 = vecmax(v(xb.en1))
end
let vq = (vq1 + vq2 + abs(vq1 - vq2))/2
let vq = (vq + vq3 + abs(vq - vq3))/2
echo "vce_max_v = $&vq"
rusage time totiter traniter tranpoints
.endc
.end
