.subckt core vdd vss inp inn outp outn vcm vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
xota vdd vss inp inn outp outn vcmfb vb_tail vb_pload vb_pcas vb_ncas vb_bleed ota
xcmfb vdd vss outp outn vcm vcmfb vb_cmtail cmfb

* WIRE LOADS
* Estimated runs from the OTA outputs to the sense resistors and from the cmfb diode to the bleed gates.
cwireoutp outp vss 20f
cwireoutn outn vss 20f
cwirecmfb vcmfb vss 10f
.ends core
