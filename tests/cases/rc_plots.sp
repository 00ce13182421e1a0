rc low-pass with a 1 kHz corner, four plots in each raw file, for the raw reader
v1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 159.1549n
.control
set num_threads=1
ac dec 10 10 100k
set acplot = $curplot
noise v(out) v1 dec 10 10 100k 1
set totalplot = $curplot
setplot previous
set spectrumplot = $curplot
tran 1u 1m
set tranplot = $curplot
write rc_plots_binary.raw {$acplot}.v(out) {$spectrumplot}.onoise_spectrum {$totalplot}.onoise_total {$tranplot}.v(out)
set filetype=ascii
write rc_plots_ascii.raw {$acplot}.v(out) {$spectrumplot}.onoise_spectrum {$totalplot}.onoise_total {$tranplot}.v(out)
.endc
.end
