* SAR held in tracking, for small-signal analyses
vtrack tracksrc 0 dc {vdd * sar_track}
vtrackb trackbsrc 0 dc {vdd * (1 - sar_track)}
vreset resetsrc 0 dc 0
