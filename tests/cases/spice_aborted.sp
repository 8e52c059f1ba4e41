Two sources fight over one node
v1 a 0 dc 1
v2 a 0 dc 2
r1 a 0 1k
.control
op
let level = v(a)
echo "level_v = $&level"
.endc
.end
