* The kit's holistic thermal noise model (tnoimod 1) reads a zero-biased chain device about 30 dB under its
* Nyquist noise 4kT Re(Y), and the charge-based one (tnoimod 0) within 1.5 dB (doc/noise_checks.rst). The noise
* deck therefore puts the six chain devices on tnoimod 0. Each device has a model copy of its own, so nothing else
* moves.
altermod m.{$frame}.xresp.xm1.msky130_fd_pr__nfet_01v8 tnoimod=0
altermod m.{$frame}.xresp.xm2.msky130_fd_pr__nfet_01v8 tnoimod=0
altermod m.{$frame}.xresp.xm3.msky130_fd_pr__nfet_01v8 tnoimod=0
altermod m.{$frame}.xresn.xm1.msky130_fd_pr__nfet_01v8 tnoimod=0
altermod m.{$frame}.xresn.xm2.msky130_fd_pr__nfet_01v8 tnoimod=0
altermod m.{$frame}.xresn.xm3.msky130_fd_pr__nfet_01v8 tnoimod=0
