* SAR clock at 200 kS/s: 1.25 us tracking, reset to the SAR common mode late in the hold
vtrack tracksrc 0 pulse(0 {vdd} {t_sar} 2n 2n 1.246u 5u)
vtrackb trackbsrc 0 pulse({vdd} 0 {t_sar} 2n 2n 1.246u 5u)
vreset resetsrc 0 pulse(0 {vdd} {t_sar + 4.2u} 2n 2n 0.5u 5u)
