* The kit's pw2dn and ps2dn diodes carry rs = 900e-12, which ngspice divides by the junction area, so each well
* node gets a conductance near 1e10 S. Next to teraohm nodes that loses the operating point in rounding without a
* warning, so every deck sets rs back to 900 (ohm um2, the value the kit means) before its first analysis. The
* deck sets $frame to the path of the channel's frame.
altermod d.{$frame}.xresp.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.{$frame}.xresp.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.{$frame}.xresp.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.{$frame}.xresp.xd4.dsky130_fd_pr__model__parasitic__diode_ps2dn rs=900
altermod d.{$frame}.xresn.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.{$frame}.xresn.xd2.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.{$frame}.xresn.xd3.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
altermod d.{$frame}.xresn.xd4.dsky130_fd_pr__model__parasitic__diode_ps2dn rs=900
altermod d.{$frame}.xstart.xdbypass.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900
