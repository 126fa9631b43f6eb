bias_slow: the delta-VBE bias cell alone on a 10 ms supply ramp: it must start with no help from the ramp (second review, case 3)
* Own rows in signoff/readout.toml. signoff supplies models, corner and
* cells; tests/test_bias_prediction.py runs the deck alone, adding them.
.param vdd = 1.2
.param vout = 0.6

* VDDD ramps 0 to vdd in 10 ms: 10 fF of coupling then gives 1.2 pA, no kick
* for a 100 nA cell; only a start-up that works at DC starts it
Vdd vddd 0 pwl(0 0 10m {vdd})
Vout iout 0 dc {vout}
Xdut iout vddd 0 gp bias

.control
tran 2u 12m
* the last 0.5 ms, 1.5 ms after the ramp ends
meas tran iout_a avg i(vout) from=11.5m to=12m
meas tran idd_a avg i(vdd) from=11.5m to=12m
let iout_pos_na = iout_a*1e9
let idd_pos_na = -idd_a*1e9
* Q1's emitter sits on VSS, so its VCE is A; Q2's collectors are on GP and
* its emitters on E2, the top of R_P; the start-up's sense QS has its
* collector on EN1 and its emitter on VSS
let vq1 = vecmax(v(xdut.a))
let vq2 = vecmax(v(gp) - v(xdut.e2))
let vq3 = vecmax(v(xdut.en1))
let vq12 = (vq1 + vq2 + abs(vq1 - vq2))/2
let vce_max_v = (vq12 + vq3 + abs(vq12 - vq3))/2
echo "iout_na = $&iout_pos_na"
echo "idd_na = $&idd_pos_na"
echo "vce_max_v = $&vce_max_v"
rusage time totiter traniter tranpoints
.endc
.end
