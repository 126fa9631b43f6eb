bias: the delta-VBE bias cell alone, supplies ramped from 0 in 1 us, output current, supply current and npn VCE
* Own rows in signoff/readout.toml. signoff supplies models, corner and
* cells; tests/test_bias_prediction.py runs the deck alone, adding them.
.param vdd = 1.2
.param vout = 0.6

* VDDD ramps 0 to vdd in 1 us without uic (review R6); the output leg sinks
* into a source at mid supply, where a user's mirror would hold it
Vdd vddd 0 pwl(0 0 1u {vdd})
Vout iout 0 dc {vout}
Xdut iout vddd 0 gp bias

.control
tran 20n 200u
* the last 50 us: the cell has long settled (a first run here settled within 20 us)
meas tran iout_a avg i(vout) from=150u to=200u
meas tran idd_a avg i(vdd) from=150u to=200u
let iout_pos_na = iout_a*1e9
let idd_pos_na = -idd_a*1e9
* headroom of the npn-side branch: M3's source-drain voltage, VDDD - X
meas tran vx_end find v(xdut.x) at=200u
meas tran vdd_end find v(vddd) at=200u
let vsd3_v = vdd_end - vx_end
echo "vsd3_v = $&vsd3_v"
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
