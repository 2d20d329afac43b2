* step of V(cm) - V(cmr) and of their mean across the fall of p2 at 1 us
.control
save v(xcore.cm) v(xcore.cmr)
run
let split = v(xcore.cm) - v(xcore.cmr)
let common = (v(xcore.cm) + v(xcore.cmr))/2
meas tran split_before find split at=0.99u
meas tran split_after find split at=2.9u
meas tran common_before find common at=0.99u
meas tran common_after find common at=2.9u
let injection_uv = (split_after - split_before)*1e6
let common_uv = (common_after - common_before)*1e6
echo "injection_uv = $&injection_uv"
echo "common_uv = $&common_uv"
.endc
