* vcmfb (the cmfb's output) and steer (the steered bleed gates) are separate pins, joined by the channel top, so
* that the stability bench can open the common-mode loop between them.
.subckt core vdd vss inp inn outp outn vcm vcmfb steer vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed vb_cmtail
xota vdd vss inp inn outp outn steer vovf vb_tail vb_pload vb_pcas vb_ncas vb_bleed ota
xcmfb vdd vss outp outn vcm vcmfb vb_cmtail cmfb
.ends core
