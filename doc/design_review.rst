Second review of the plan
=========================

This document answers "Cases from a second review of the plan" (issue 6).
Five cases were read against the plan (architecture), the specification
(readout limits) and the locked pending list. Each case's arithmetic was
redone by hand in a short numpy script. Three textbook circuits were also
simulated: a first-order pole under a chopped square wave (numpy), four kit
NMOS chopper switches (ngspice) and a sampled 1 pF load (ngspice, ideal
switches). None of the readout was simulated, because none of the parts
these cases concern is built yet: oscillator and trim, clock, bias cell,
chopper, preamplifier, demodulator and the readout benches. The scripts and
decks are listed in the appendix, and every figure below names the command
that printed it.

All five cases hold for the plan. For each one the project adopts a rule on
the part concerned, and that part's row in the pending list stands for the
case until the part is built.

==== ========================================= =============================================
case outcome                                   pending rows that stand for it
==== ========================================= =============================================
1    holds; built (oscillator, clock bench)    ``readout:spec:chop_frequency`` (readout's layout), ``unbuilt:view:datasheet``
2    holds, and is larger than stated;         ``unbuilt:study:noise_from_dotnoise``, ``readout:spec:input_noise*``
     not built yet
3    holds; not built yet                      ``unbuilt:block:bias``, ``unbuilt:fault:startup_removed``
4    holds; not built yet                      ``unbuilt:block:input_chopper``, ``readout:spec:residual_offset*``
5    holds; not built yet                      ``unbuilt:block:demodulator``, ``readout:spec:chopped_gain*``
==== ========================================= =============================================

``unbuilt:view:datasheet`` also carries the parts of cases 1, 4 and 5 that a
user has to read: the trim procedure, the detector connection and the output
load.

Case 1: no port shows the clock, so no trim code can be chosen
-----------------------------------------------------------------

F1 (the plan, section 3) chooses the trim code from the clock frequency at
27 C. The trim bench reads that frequency from inner phase nets labelled in
the top cell. None of the ports in section 1 item 4 carries the clock, so a
user can't trim a packaged chip. A chip at the low R*C corner then runs
outside 70 to 130 kHz while every chop_frequency row passes.

Hand check (``python3 hand.py``): R*C at 0.675 of nominal with nominal R_TH
gives 94.1 / 0.675 = 139.4 kHz at 27 C. At 85 C, rhigh's tc1 of -2300 ppm/K
gives R*C = 0.585, or 160.9 kHz. As in F1, the capacitance is taken as flat
in temperature.

**Rule.** The oscillator block brings out a buffered clock port CLKOUT. It is
driven from VDDD only while a trim-enable input TRIMEN is 1, and otherwise
held at VSS without switching. A 10 pF pad toggled at 100 kHz would draw
1.20 uA (``hand.py``), 30 % of the supply row, and its edges would reach the input. The
shared trim search reads the frequency at CLKOUT, under the pad load the
datasheet states, and never at an inner net. The supply, gain, noise, offset
and PSRR benches run with TRIMEN = 0. The clock bench checks that CLKOUT and
phase 1 have the same frequency, and the datasheet gives the trim procedure.
Pending: ``unbuilt:block:oscillator`` and ``readout:spec:chop_frequency*``.

**Now built.** The oscillator has CLKOUT and TRIMEN (doc/oscillator.md):
CLKOUT = phase 1 AND TRIMEN through a 4 + 2 finger driver, held at VSS while
TRIMEN = 0. The clock bench (benches/clock.sp) searches the code at
CLKOUT under 10 pF at 27 C, prints CLKOUT's frequency beside phase 1's for
both search codes, and measures with TRIMEN = 0 (clkout_max_v stays near
0 V). doc/oscillator.md gives the trim procedure for a user; the datasheet
(``unbuilt:view:datasheet``) is still to carry it.

Case 2: the noise figure cancels folding and gain loss
--------------------------------------------------------

The bench (section 2, input_noise; F4) injects every source at the ports. The
transfer from a port at the same frequency equals the chopped gain, so the row
prints back the densities that went in. If the preamplifier's pole sits near
fchop, its noise reaches the band with more weight than its signal, and the
row does not show it. A buffer after the demodulator (section 1 item 4)
adds in-band 1/f noise that is injected nowhere.

Hand check (``python3 hand.py``), pole at fchop: the signal keeps
1 - (2/pi) tanh(pi/2) = 0.4161 of its gain. The amplifier's white noise keeps
a power of (8/pi^2) sum_odd 1/(k^2 (1+k^2)) = 0.4161, so 49 nV refers to
76.0 nV. With the detector (37.4) and the switches (16.7) at -20 C, that
gives 86.3 nV/rtHz, where the bench prints 63.9. In ``python3
case2_chop.py`` the signal ratio is 0.4162 (formula 0.4161). Noise injected
after the input chopper refers to 1.547 times (formula 1.550), while the
plan's estimate reads 1.017. White noise injected at a port also reads 1.574
times, because wide-band detector and switch noise folds in from the even
harmonics. The true total is therefore about 99.0 nV/rtHz. At 3 fchop the
factor is 1.127, the budget's x1.12, which the bench never measures.

**Rule.** The noise bench injects each source where it arises: the detector
and the switches at the ports, the preamplifier (white and 1/f, from .noise
on the static amplifier) inside the chopper pair, and each stage after the
demodulator at its own input, 1/f included. For each source it measures the
conversion into the band from every band the source folds from: odd
harmonics of fchop inside the pair, even harmonics (0 included) at the
ports, and the band itself after the demodulator. Each conversion is the
cross-spectrum against the record shifted by that harmonic, summed up to a
stated harmonic, with the tail bounded by hand. vn_nv is the root of the
power sum, divided by the chopped gain. Pending:
``unbuilt:study:noise_from_dotnoise`` and ``readout:spec:input_noise*``.

Case 3: start-up is proved only on a 1 us supply ramp
-------------------------------------------------------

Every transient bench ramps both supplies in 1 us (section 2), and the
specification sets no ramp. The delta-VBE cell has a stable zero-current
state. A start-up branch that works only through a capacitor therefore
passes every row, and startup_removed (section 7) still catches its removal.
On a tile whose supply rises in milliseconds, that cell can stay at zero
current, with no clock and no output.

Hand check (``python3 hand.py``): 10 fF x 1.2 V / 1 us = 12 nA, a real kick
for a 100 nA cell. Over 10 ms the same coupling gives 1.2 pA. No bias cell
exists, so nothing was simulated.

**Rule.** The bias cell's start-up branch works at DC. It drives the cell
through no capacitor whenever the cell sits at zero current, at any supply up
to 1.2 V at which the cell can conduct, and it turns off once the cell
conducts. At every corner, the bias cell's bench and the clock bench each
add a run with both supplies rising from 0 to 1.2 V in 10 ms. That run
prints fchop_khz = 0 if the clock does not start, and startup_removed must
fail on it. On the whole block the run may hold about 1000 clock periods.
Its time is planned from the 100 us tt timing run (section 8). Pending:
``unbuilt:block:bias`` and ``unbuilt:fault:startup_removed``, and for the
clock bench, ``readout:spec:chop_frequency*``.

Case 4: the benches use a balanced source; the pixel is one-sided
--------------------------------------------------------------------

The detector has one output, S (section 1 item 3). The pixel therefore puts
S on INP with 100 kohm behind it, and INN on the detector's low-resistance DC
reference. The benches instead put 50 kohm in each input (section 2), so
chopper charge common to both inputs cancels and only dq counts (F2).

Hand check (``python3 hand.py``): 2 f R q = 20 uV per fC of net charge an
edge into INP, so 5.0 fC uses the whole limit. F2's figure is 0.010 uV per aC
at 50 kohm. The amplifier-side nodes have no DC path, so the DC currents into
INP and INN sum to zero. A balanced source makes each of them zero by
symmetry, and a one-sided source breaks that symmetry. The run ``PDK=ihp-sg13g2
ngspice -b case4_chopper.sp`` used four matched sg13_lv_nmos switches of
1 um / 0.13 um at tt, V_CM 0.3 V, 100 kHz and 50 ns non-overlap, averaged over
0.9 to 1 ms. With 50 kohm on each side, the input mean and the demodulated
amplifier-side mean are both 1.6e-9 uV. With 100 kohm on INP and 1 ohm on
INN, they are 3.6 uV and 22.6 uV. The case's 5 fC was not checked, because
these switches are not the project's sizing.

**Rule.** The plan states the pixel connection: S to INP, and INN to the net
that holds D1 and D2 at V_CM. The gain, noise, offset and PSRR benches drive
INP from V_CM through 100 kohm (noisy in the noise bench) and INN through the
reference's stated resistance. This stays "100 kohm differential". The input
chopper's sizing carries 2 f R q_net beside F2's dq term, and the datasheet
shows the connection. A dummy detector at INN would double the source and
raise the detector noise to 57.6 nV/rtHz at 27 C (``hand.py``). Pending:
``unbuilt:block:input_chopper`` and ``readout:spec:residual_offset*``.

Case 5: no output load is defined
-----------------------------------

No bench names a load on OUTP and OUTN (section 2, chopped_gain). F3 allows a
high-resistance filter after the demodulator, so a design can pass 30 dB with
its outputs open and then lose the gain on the column's sampling input.

Hand check (``python3 hand.py``): gm at 0.5 uA a side is 14.9 uS, so 30 dB
needs 2.13 Mohm. A 1 pF sampling input at 100 kS/s draws like 1/(f C) =
10 Mohm. Behind a 20 Mohm filter (22 Mohm in all), the divider keeps 0.312 of
the signal, leaving 19.9 dB. The bare 2 Mohm output keeps 0.833, leaving
28.4 dB, which fails as well. The ngspice run (``ngspice -b
case5_sampler.sp``, ideal switches, 1 pF sampled and reset to 0 V) sampled
0.310 V from 1 V through 22 Mohm into a 10 pF node (19.8 dB), and 0.802 V
through 2.13 Mohm into a 1 pF node (28.1 dB).

**Rule.** OUTP and OUTN each drive a stated load: the column's sampling
input, 1 pF sampled at 100 kS/s and reset to the output common mode. Every
readout bench models it as 10 Mohm to that common mode in parallel with 1 pF
on each output. The gain, offset, noise, PSRR and start-up figures are taken
with it, and the datasheet prints it. The demodulator's output stage, a
buffer or a filter, is sized to leave 30 dB under this load at every corner.
The eight-pixel column (``unbuilt:later:column8``) replaces the load with its
own. Pending: ``unbuilt:block:demodulator`` and
``readout:spec:chopped_gain*``.

What now covers the review's clock findings
-------------------------------------------

The findings R5, R9, R11 and R12 of the design review and case 1 above are
answered by built parts (doc/review.md gives the same per row):

- R5: sizing/oscillator.tcl asserts adjacent codes at most 1.2 apart and
  the span 0.6 to 1.5 of the nominal R_TH; the search aims at 94.1 kHz.
  tests/test_sizing_oscillator.py holds the bounds.
- R9: readout is listed with ``layout = ""`` and its schematic netlister;
  chop_frequency, nonoverlap and npn_vce_clock run on it; the patches of the
  faults rhigh_halved and nonoverlap_shorted change sources that both the
  netlister and the layout read.
- R11: tests/faults/rhigh_halved.patch halves the ladder after C is sized;
  it is a [[fault]], and in the signoff run at dd457bd the clock reads
  136.5 to 172.6 kHz at ff_hot and at fs_cold, 27 and 85 C, every run
  completes, and signoff judges it caught (doc/oscillator.md).
- R12: the clock bench applies codes with ``alter``, never resets, sets the
  temperature with ``option temp`` from a probe read first, and prints each
  run's temperature; benches/clock_post.py fails a run searched off 27 C or
  measured off the row's temperature, and tests/test_clock_bench.py holds
  both.
- Case 1: above.

R14 is not answered. C is sized with a hand dead time and the timing
node's capacitance, but R14's case fails on the extracted blocks: with the
extracted bias cell, oscillator and clock generator the clock runs under
70 kHz at ss_cold, -20 C even at the last trim code, so the built parts
miss chop_frequency there (``readout:spec:chop_frequency*``).

What now covers R6 and case 3
-----------------------------

- R6: every clock run ramps both supplies from 0 in 1 us without uic, and
  the readout schematic with the clock generator meets chop_frequency and
  nonoverlap at every corner and temperature (doc/clock.md, the signoff run
  at dd457bd). The bias cell's start-up compares currents and works at DC,
  through no capacitor; the GP capacitor that had started the core through
  its coupling is removed (doc/bias.md). The fault startup_removed is a
  [[fault]] of chop_frequency: without the start-up branch the clock stays
  dead at ten of the fifteen points, and signoff judged it caught (the CI
  run of bb46264).
- Case 3: the bias cell's own 10 ms ramp (bench bias_slow) starts it at all
  five corners. For the whole clock, bench clock_slow (a 10 ms ramp after
  the clock bench's search) is built but not in the sign-off run: runs by
  hand at the five corners were stopped by ngspice ("timestep too small")
  at 4.9 to 6.6 ms, where the supply passes 0.6 to 0.8 V, after 13 to 28
  CPU-minutes each (doc/clock.md). Pending: ``readout:spec:chop_frequency*``.
  Probe decks of the bias cell without its start-up start on the 10 ms ramp
  through leakage, so the slow ramp would not catch startup_removed; the
  1 us ramp does.

What now covers R16 to R20
--------------------------

The third section of the design review (the demodulator and the bench
budget) is answered in part by the clock path's rework; doc/review.md gives
the same per row:

- R16: the preamplifier's A0 is at least 15 times the demodulator's planned
  gain at every corner and temperature on bench preamp_static (the section
  below). The hold and buffer are ``unbuilt:block:demodulator``; the offset
  they leave is ``readout:spec:residual_offset*``.
- R17, the clock path's part: bench clock_supply measures each block's
  VDDD current at every corner and temperature (doc/clock.md, supply). The
  legs were not cut: three attempts made the oscillator's latch sit halfway
  (doc/oscillator.md, supply), so the path draws 1.25 uA at tt, 27 C and
  2.48 uA at ff_hot, 85 C on the schematic. The sizing predicts the path at
  every corner and temperature and names the worst point of the block,
  4.38 uA at ff_hot, 85 C; tests/test_sizing_budget.py holds it to the
  bench. The noise part is
  in the section below.
- R18 and R20: not built yet, ``unbuilt:study:noise_from_dotnoise``,
  ``readout:spec:input_noise*`` and ``readout:spec:chopped_gain*``.
- R19, its floating nodes and rate: every middle net of the logic's series
  stacks has a keeper, and R_TH and R_P are drawn in long segments (37
  resistor lines in readout's netlist, 192 before). The clock benches keep
  the earlier option set (trtol 1, chgtol 1e-15, rshunt): at ngspice's
  default trtol and chgtol 11 of 60 runs of the design and the clock faults
  stopped, once a Newton iterate of a rejected step held NaN. Each clock
  transient now ends once the edges it measures are in (autostop). The
  cost before and after and the stop counts are in doc/clock.md. The rate
  on the extracted readout waits for ``unbuilt:block:readout_layout`` and
  ``unbuilt:study:rc_extraction``.

What covers R1, R4, R7, R16 and R17 in the input chopper and preamplifier
-------------------------------------------------------------------------

doc/preamp.md and doc/chopper.md give the circuits, the sizing's figures
and the benches'; in short:

- R1: every device of the preamplifier that carries DC (the pair, the
  cascodes, the loads and the CMFB) sits between the input chopper and the
  outputs PO1 PO2, where the demodulator will switch the output currents.
  The sizing carries the loads' offset term beside the pair's and their
  leak through the integrator.
- R4: V_CM (0.40 V) and the switch size (one nfet_unit finger) are outputs
  of sizing/chopper.tcl. Bench chopper_ron holds the conducting pair to 11
  kohm at every corner at -20, 27 and 85 C (4.36 kohm at most).
- R7: VDDA feeds the preamplifier alone: its tail of 10 bias currents, the
  VBP leg and the CMFB tails. With the tail open the sizing leaves 0.20 uA
  at ff_hot, 85 C. The row and the fault wait for the supply bench and
  readout's layout.
- R16, its A0 part: bench preamp_static measures A0 at least 15 G at every
  point (the least margin 551 against 505 at fs_cold, 85 C, on the
  extracted cells at d486be0).
- R17, its noise part: the pair's type, area and current come from the
  kit's .noise (NMOS, 8 fingers of W 2 L 2 um a side, ten bias currents in
  the tail). The amplifier's white noise at sf_hot, 85 C is 52.8 nV/rtHz on
  the bench, over the aim of 50, so the total with the detector and the
  switches comes to about 70.6 of the limit's 80.

Case 4 (a one-sided source) is in bench preamp_static too: INP through the
detector's 100 kohm, INN on its reference. The clock benches now drive INP
and INN the same way, at the sizing's V_CM.

Appendix: commands and scripts
------------------------------

All runs were made in a scratch run folder, one thread each, with fixed
seeds. The tools were Python 3.11.7 with numpy 2.4.6 and ngspice-45. For the
kit deck, the kit's ngspice ``.spiceinit`` was copied beside the deck and
PDK was set to ihp-sg13g2. The commands were ``python3 hand.py``,
``python3 case2_chop.py``, ``PDK=ihp-sg13g2 ngspice -b case4_chopper.sp``
and ``ngspice -b case5_sampler.sp``. None of these files is part of the
project's build.

hand.py

.. code-block:: python

   # Hand arithmetic for the five cases of the second review; prints name = value.
   import numpy as np

   k, q = 1.380649e-23, 1.602176634e-19

   # case 1: low-corner R*C at 27 C, untrimmed clock, then 85 C with rhigh tc1
   rc27 = 0.675
   f27 = 94.1 / rc27
   rc85 = rc27 * (1 - 2300e-6 * (85 - 27))
   print(f"case1_f27_khz = {f27:.1f}")
   print(f"case1_rc85 = {rc85:.4f}")
   print(f"case1_f85_khz = {94.1 / rc85:.1f}")
   print(f"case1_pad_10pf_ua = {10e-12 * 1.2 * 100e3 * 1e6:.2f}")   # a clock pad left running

   # case 2: square-wave demodulation with the pole at fchop
   x = np.pi / 2                       # T / (4 tau) with tau = T / (2 pi)
   g_sig = 1 - np.tanh(x) / x
   kk = np.arange(1, 200001, 2)
   g_pow = 8 / np.pi**2 * np.sum(1 / (kk**2 * (1 + kk**2)))
   print(f"case2_signal_gain_ratio = {g_sig:.4f}")
   print(f"case2_noise_power_ratio = {g_pow:.4f}")
   print(f"case2_noise_amp_ratio = {np.sqrt(g_pow):.4f}")
   vamp = 49 * np.sqrt(g_pow) / g_sig
   vdet = np.sqrt(4 * k * 253.15 * 100e3) * 1e9
   vsw = np.sqrt(4 * k * 253.15 * 20e3) * 1e9
   print(f"case2_amp_input_referred_nv = {vamp:.1f}")
   print(f"case2_det_ss_cold_nv = {vdet:.1f}")
   print(f"case2_sw_ss_cold_nv = {vsw:.1f}")
   print(f"case2_true_total_nv = {np.sqrt(vdet**2 + vamp**2 + vsw**2):.1f}")
   print(f"case2_all_folded_total_nv = {np.sqrt(vdet**2 + 49**2 + vsw**2) / np.sqrt(g_pow):.1f}")
   print(f"case2_bench_total_nv = {np.sqrt(vdet**2 + 49**2 + vsw**2):.1f}")
   x3 = 3 * np.pi / 2                  # fp = 3 fchop, the plan's F3 bound
   g3 = 1 - np.tanh(x3) / x3
   print(f"case2_fp3_signal_ratio_db = {20*np.log10(g3):.2f}")
   print(f"case2_fp3_noise_factor = {1/np.sqrt(g3):.3f}")

   # case 3: capacitive kick of a supply ramp
   for t in (1e-6, 10e-3):
       print(f"case3_i_10ff_ramp_{t*1e6:g}us_a = {10e-15 * 1.2 / t:.3g}")

   # case 4: charge per edge into one 100 kohm input, two edges a period
   print(f"case4_uv_per_fc = {2 * 100e3 * 100e3 * 1e-15 * 1e6:.1f}")
   print(f"case4_fc_for_100uv = {100e-6 / (2 * 100e3 * 100e3) * 1e15:.1f}")
   print(f"case4_dummy_detector_noise_nv = {np.sqrt(2 * 4 * k * 300.15 * 100e3) * 1e9:.1f}")
   print(f"case4_plan_f2_uv_per_ac_50k = {2 * 100e3 * 50e3 * 1e-18 * 1e6:.3f}")

   # case 5: weak-inversion gm, the output resistance 30 dB needs, sampled load
   gm = 0.5e-6 / (1.3 * k * 300.15 / q)
   print(f"case5_gm_us = {gm*1e6:.2f}")
   print(f"case5_rout_30db_mohm = {10**1.5 / gm / 1e6:.2f}")
   print(f"case5_rsample_mohm = {1 / (100e3 * 1e-12) / 1e6:.1f}")
   for rs in (2e6, 22e6):
       a = 10e6 / (10e6 + rs)
       print(f"case5_ratio_rs_{rs/1e6:g}meg = {a:.3f}")
       print(f"case5_gain_rs_{rs/1e6:g}meg_db = {30 + 20*np.log10(a):.1f}")

case2_chop.py

.. code-block:: python

   # Chopped amplifier with one pole at fchop: signal and noise through the
   # demodulator, by FFT convolution over a whole number of periods.
   import numpy as np

   FS, FCHOP, FP, A = 20e6, 100e3, 100e3, 1.0
   NPER = 200                               # samples a chopping period
   NREC = NPER * 40000                      # whole periods: the circular convolution is the steady state
   NSEG = 400000                            # 20 ms Welch segments, 50 Hz bins
   rng = np.random.default_rng(6)           # fixed seed

   m = np.where(np.arange(NREC) % NPER < NPER // 2, 1.0, -1.0)
   f = np.fft.rfftfreq(NREC, 1 / FS)
   H = A / (1 + 1j * f / FP)

   def amp(x):
       return np.fft.irfft(np.fft.rfft(x) * H, NREC)

   def psd(z):
       seg = z.reshape(-1, NSEG) * np.hanning(NSEG)
       p = np.mean(np.abs(np.fft.rfft(seg, axis=1))**2, axis=0)
       return np.fft.rfftfreq(NSEG, 1 / FS), 2 * p / (FS * np.sum(np.hanning(NSEG)**2))

   def csd(z, r):
       w = np.hanning(NSEG)
       zs = np.fft.rfft(z.reshape(-1, NSEG) * w, axis=1)
       rs = np.fft.rfft(r.reshape(-1, NSEG) * w, axis=1)
       return np.fft.rfftfreq(NSEG, 1 / FS), np.mean(zs * np.conj(rs), axis=0) / np.mean(np.abs(rs)**2, axis=0)

   def band(fr, p):
       return np.mean(p[(fr >= 100) & (fr <= 1000)])

   g_sig = np.mean(m * amp(m)) / A           # a DC input: the chopped gain
   x = np.pi * FP / (2 * FCHOP)
   print(f"signal_ratio_sim = {g_sig:.4f}")
   print(f"signal_ratio_formula = {1 - np.tanh(x) / x:.4f}")

   n = rng.standard_normal(NREC)
   s_in = 2 / FS                             # one-sided PSD of unit-variance samples
   fr, p_port = psd(m * amp(m * n))          # injected at the port, as the plan's bench
   fr, p_amp = psd(m * amp(n))               # injected after the input chopper
   print(f"port_input_referred_ratio = {np.sqrt(band(fr, p_port) / s_in) / (A * g_sig):.3f}")
   print(f"amp_input_referred_ratio = {np.sqrt(band(fr, p_amp) / s_in) / (A * g_sig):.3f}")
   fr, t_port = csd(m * amp(m * n), n)       # the plan's estimate: same-frequency transfer only
   print(f"port_cross_spectral_ratio = {abs(band(fr, t_port)) / (A * g_sig):.3f}")
   print(f"amp_input_referred_formula = {1 / np.sqrt(g_sig):.3f}")

case4_chopper.sp ::

   * case 4: four sg13_lv_nmos chopper switches, balanced (50k | 50k) or one-sided (100k | 1 ohm) source
   .lib cornerMOSlv.lib mos_tt
   .param vcm_v=0.3 rp_ohm=50k rn_ohm=50k cin_f=50f camp_f=30f wsw=1u lsw=0.13u
   .param fchop=100k tper={1/fchop} tno=50n trf=1n
   VCM cm 0 {vcm_v}
   RP cm inp {rp_ohm}
   RN cm inn {rn_ohm}
   CP inp 0 {cin_f}
   CN inn 0 {cin_f}
   CA a 0 {camp_f}
   CB b 0 {camp_f}
   * phase 1 joins inp-a and inn-b, phase 2 inp-b and inn-a; vm is the demodulator's sign
   VP1 p1 0 pulse(0 1.2 {tno} {trf} {trf} {tper/2-2*tno-trf} {tper})
   VP2 p2 0 pulse(0 1.2 {tper/2+tno} {trf} {trf} {tper/2-2*tno-trf} {tper})
   VM m 0 pulse(1 -1 {tper/2} 1p 1p {tper/2} {tper})
   XM1 inp p1 a 0 sg13_lv_nmos w={wsw} l={lsw} ng=1 m=1
   XM2 inn p1 b 0 sg13_lv_nmos w={wsw} l={lsw} ng=1 m=1
   XM3 inp p2 b 0 sg13_lv_nmos w={wsw} l={lsw} ng=1 m=1
   XM4 inn p2 a 0 sg13_lv_nmos w={wsw} l={lsw} ng=1 m=1
   .control
   set num_threads=1
   * rp_kohm 50: 50k on each input; rp_kohm 100: 100k on inp, 1 ohm on inn
   foreach rp_kohm 50 100
     if $rp_kohm eq 100
       alterparam rp_ohm=100k
       alterparam rn_ohm=1
     end
     reset
     tran 10n 1m 0.8m
     let vin = v(inp)-v(inn)
     let vdem = v(m)*(v(a)-v(b))
     meas tran vin_v avg vin from=0.9m to=1m
     meas tran vdem_v avg vdem from=0.9m to=1m
     let vin_uv = vin_v*1e6
     let vdem_uv = vdem_v*1e6
     echo "rp_kohm = $rp_kohm"
     print vin_uv vdem_uv
   end
   quit
   .endc
   .end

case5_sampler.sp ::

   * case 5: output resistance into a 1 pF sampling input at 100 kS/s (ideal switches, a study, not a block)
   .param rout_ohm=22meg cnode_f=10p csamp_f=1p fs=100k tper={1/fs}
   VS src 0 1
   RO src out {rout_ohm}
   CF out 0 {cnode_f}
   * sample: out to cs; reset: cs to 0 V (the converter's reference); 100 ns non-overlap
   VSMP ps 0 pulse(0 1 0 1n 1n {tper/2-100n} {tper})
   VRST pr 0 pulse(0 1 {tper/2} 1n 1n {tper/2-100n} {tper})
   S1 out cs ps 0 swm
   S2 cs 0 pr 0 swm
   CS cs 0 {csamp_f}
   .model swm sw vt=0.5 vh=0.01 ron=100 roff=1e15

   .control
   set num_threads=1
   * run 1: 22 Mohm behind a 10 pF filter node; run 2: 2.13 Mohm, 1 pF node
   foreach run 1 2
     if $run eq 2
       alterparam rout_ohm=2.13meg
       alterparam cnode_f=1p
     end
     reset
     tran 10n 3.01m 2.9m
     meas tran vsample_v find v(cs) at=3.004m
     meas tran vout_avg_v avg v(out) from=2.9m to=3m
     echo "run = $run"
     print vsample_v vout_avg_v
     let gain_db = 30 + 20*log10(vsample_v)
     print gain_db
   end
   quit
   .endc
   .end
