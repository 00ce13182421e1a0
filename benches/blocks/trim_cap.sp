trim capacitance at top for three codes, and leakage into top
.param rbias=1e12                             $ holds top at the input common mode
.csparam vhigh={vdd}

* STIMULUS
vsupply vdd 0 {vdd}
vcm cm 0 0.35
rbias cm top {rbias}
iprobe 0 top dc 0 ac 1
v4 trim4 0 0
v3 trim3 0 0
v2 trim2 0 0
v1 trim1 0 0
v0 trim0 0 0

xtrim vdd 0 top trim4 trim3 trim2 trim1 trim0 trim

.include $ROOT/build/cells/trim.spice

.control
* CODE 00000
ac lin 1 1k 1k
let c_00000_pf = 1e12 * imag(1 / v(top)) / (2 * pi * 1k)
print c_00000_pf

* CODE 10000
alter @v4[dc] = vhigh
op
let leak_a = (v(cm) - v(top)) / 1e12
print v(top) leak_a v(xtrim.bottom3) v(xtrim.bottom4)
ac lin 1 1k 1k
let c_10000_pf = 1e12 * imag(1 / v(top)) / (2 * pi * 1k)
print c_10000_pf

* CODE 11111
alter @v3[dc] = vhigh
alter @v2[dc] = vhigh
alter @v1[dc] = vhigh
alter @v0[dc] = vhigh
ac lin 1 1k 1k
let c_11111_pf = 1e12 * imag(1 / v(top)) / (2 * pi * 1k)
print c_11111_pf
.endc
.end
