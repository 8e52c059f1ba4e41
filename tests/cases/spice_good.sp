Known figures from a divider
v1 a 0 dc 3
r1 a b 2k
r2 b 0 1k
.control
op
let half = v(b)
echo "tap_v = $&half"
.endc
.end
