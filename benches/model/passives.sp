model block: feedback capacitor and trim bank at the nominal code, at the input level, and one cmfb sense strip
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vin_dc=0.4 cf_w=35.25 cf_l=35.25 sense_l=401

vsupply vdd 0 {vdd}

* FEEDBACK CAPACITOR
* Top plate on the input side and bottom plate on the output level, as in the frame.
vcftop cftop 0 dc {vin_dc} ac 1
vcfbot cfbot 0 {0.5 * vdd}
xcf cftop cfbot sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l} MF=1 m=1

* TRIM BANK AT CODE 10000
vtop top 0 dc {vin_dc} ac 1
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xtrim vdd 0 top trim4 trim3 trim2 trim1 trim0 trim

* SENSE STRIP
vstrip strip 0 0.1
xstrip strip 0 0 sky130_fd_pr__res_high_po_0p35 l={sense_l}

.control
op
let strip_ohm = 0.1 / abs(i(vstrip))
print strip_ohm
ac lin 1 1k 1k
let cf_pf = -1e12 * imag(i(vcftop)) / (2 * pi * 1k)
let c0_pf = -1e12 * imag(i(vtop)) / (2 * pi * 1k)
print cf_pf c0_pf
.endc
.end
