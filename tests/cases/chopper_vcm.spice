* chopper_vcm: the readout netlist's V_CM line alone, for tests/test_chopper_ron_bench.py
.csparam chop_vcm_v = 0.35
