* the sizing's trim code for the corner's res and cap (.csparam res_rsh and cap_scale
* of the deck), on the TRIM sources
set res = typ
if res_rsh lt 1190
  set res = bcs
end
if res_rsh gt 1530
  set res = wcs
end
set cap = typ
if cap_scale lt 0.95
  set cap = bcs
end
if cap_scale gt 1.05
  set cap = wcs
end
let code = osc_code_{$res}_{$cap}
let b2 = floor(code/4)*vdd_v
let b1 = floor((code - 4*floor(code/4))/2)*vdd_v
let b0 = (code - 2*floor(code/2))*vdd_v
alter @vt2[pwl] = [ 0 0 1e-6 $&b2 ]
alter @vt1[pwl] = [ 0 0 1e-6 $&b1 ]
alter @vt0[pwl] = [ 0 0 1e-6 $&b0 ]
echo "code = $&code"
