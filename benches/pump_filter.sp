loop filter: r1, c1 and c2 of the subcircuit
va a 0 dc 0 ac 1
vb b 0 0
xf a b 0 filter
vc c 0 dc 0
vd d 0 dc 0 ac 1
xg c d 0 filter
vr e 0 dc 1
vf f 0 0
xh e f 0 filter

.control
ac lin 1 1meg 1meg
let c2_pf = 1e12 * imag(-i(va)) / (2 * pi * 1e6)
let c1_pf = 1e12 * imag(-i(vd)) / (2 * pi * 1e6)
print c1_pf c2_pf
op
let r1_kohm = 1e-3 / (-i(vr))
print r1_kohm
.endc
.end
