Noise known-answer checks
=========================

The noise budget leans on two device types whose noise has a textbook answer: the
weak-inversion pfet input pair, whose drain noise should be full shot noise 2qI, and the
pseudo-resistor, which sits at zero bias and so must show the Nyquist noise 4kT Re(Y) of its
own admittance. We check ngspice against both before any .noise figure enters the budget
(Tools accurately simulate noise in mixed-signal ASICs, transistor-level simulation).

Both testbenches run at tt (1.8 V, 27 C) with the kit's combined models in ngspice-45, through
``signoff sim`` with the configuration's models and options (gmin 1e-18). Nothing here was run at
ss_cold or ff_hot.

Input device
------------

``benches/blocks/ka_pair_noise.sp`` holds one pfet_01v8 (W=500, L=1, nf=20, bulk tied to
source, sizes as ``.param``) at 50 uA from an ideal sink. A 1 F capacitor puts the source at ac
ground, the gate and drain sit on ideal sources (0.35 V and 0.5 V), and a CCVS reads the drain
current noise. We read it at 10 MHz, where flicker is 0.3% of the total (the flicker corner is
near 30 kHz). A second run at 2 uA puts the same device deep in weak inversion, where 2qI is
exact. Each run is repeated with the charge-based thermal noise model (tnoimod 0) in place of
the kit's holistic one (tnoimod 1).

Command::

    signoff sim signoff/visel.toml ka_pair_noise --corner tt

.. list-table::
   :header-rows: 1

   * - Quantity
     - 50 uA
     - 2 uA
   * - gm
     - 844 uS
     - 38.4 uS
   * - Vgs - Vth
     - -26 mV
     - -207 mV
   * - n = 1 + gmbs/gm
     - 1.28
     - 1.29
   * - Id/(gm Ut)
     - 2.29
     - 2.01
   * - 2qI
     - 1.60e-23 A²/Hz
     - 6.41e-25 A²/Hz
   * - (8/3)kT gm
     - 9.33e-24 A²/Hz
     - 4.24e-25 A²/Hz
   * - 2kT n gm
     - 8.94e-24 A²/Hz
     - 4.09e-25 A²/Hz
   * - .noise, kit model (tnoimod 1)
     - 9.67e-24 A²/Hz
     - 3.19e-25 A²/Hz
   * - .noise / 2qI
     - -2.19 dB
     - -3.03 dB
   * - .noise / (8/3)kT gm
     - +0.16 dB
     - -1.24 dB
   * - .noise / 2kT n gm
     - +0.34 dB
     - -1.08 dB
   * - .noise with tnoimod 0, against 2qI
     - -0.42 dB
     - +1.65 dB

What this shows:

- At 50 uA the 500/1 device sits at the edge of weak inversion, not in it. Vgs is only 26 mV
  below Vth, and Id/(gm Ut) is 2.29 against a subthreshold slope factor of 2.0 (the 2 uA run).
  The true white noise there is a little under 2qI.
- The kit's pfet has a subthreshold slope factor near 2.0, well above 1 + gmbs/gm (1.29), so
  2kT n gm with the body-effect n is not 2qI even in deep weak inversion.
- With the kit's model, ngspice gives qI instead of 2qI in deep weak inversion (3.0 dB low),
  and 2.2 dB under 2qI at the design point. Its figure follows gm, not the current. The article
  reports the same factor of about two for BSIM3 in Spectre.
- The charge-based model lands 0.4 dB under 2qI at 50 uA but 1.65 dB over it at 2 uA, so
  neither model can simply replace hand figures.

For the budget we take the pair's white drain noise as 2qI per device, which is slightly
pessimistic at this bias. A .noise figure of the pair's thermal part reads 2.2 dB low.

Pseudo-resistor
---------------

``benches/blocks/ka_pseudores_noise.sp`` holds one pseudores cell at its operating point (out
at 0.5 vdd, 1 uA sink on fol). A unit ac current with no dc part drives ``in``, so the ac run
gives the impedance Z seen at ``in`` and the input-referred noise of ``.noise v(in)`` is the
short-circuit noise current. With no dc current in the chain the channels are in equilibrium,
and the known answer is 4kT Re(1/Z). Re(Y) rises from 1 Hz to 1 kHz because the gate and well
capacitances inside the chain bypass part of it. Three passes run:

1. the kit's models as they are;
2. the pw2dn rs set to 900 with ``altermod`` (see below);
3. as pass 2, with the chain's three nfet on tnoimod 0.

A lone pw2dn junction biased like n2, its anode on a source, checks the diode's own shot noise.

Command (the cell netlist first)::

    make build/cells/pseudores.spice
    signoff sim signoff/visel.toml ka_pseudores_noise --corner tt

.. list-table::
   :header-rows: 1

   * - Frequency
     - Re(Y)
     - 4kT Re(Y)
     - Pass 1
     - Pass 2
     - Pass 3
   * - 1 Hz
     - 0.325 pS
     - 5.38e-33 A²/Hz
     - -27.5 dB
     - -21.9 dB
     - +1.29 dB
   * - 10 Hz
     - 0.401 pS
     - 6.65e-33 A²/Hz
     - -27.5 dB
     - -24.2 dB
     - +1.29 dB
   * - 100 Hz
     - 0.503 pS
     - 8.34e-33 A²/Hz
     - -27.5 dB
     - -28.0 dB
     - +1.29 dB
   * - 1 kHz
     - 0.506 pS
     - 8.38e-33 A²/Hz
     - -27.5 dB
     - -28.1 dB
     - +1.29 dB

Pass 1 is compared with its own Re(Y), which is wrong (3.28 pS at every frequency), because
its operating point is wrong: ``in`` sits 374 mV below fol, and no warning is printed.

What this shows:

- The kit's holistic thermal noise model gives the nfet channel at zero drain bias about
  30 dB less than 4kT Re(Y). Pass 2 reads 21.9 dB (1 Hz) to 28.1 dB (1 kHz) low, and most of
  what it does show comes from the wells. The charge-based model comes within 1.3 dB.
- The deep n-well diodes do make noise, but only once their rs is fixed. In pass 1 their share
  of the output noise is below 1e-6. In pass 2 they give 85% (1 Hz) to 46% (1 kHz) of it.
- The lone well shows exactly 2q|I| (0.0 dB, 5.41e-35 A²/Hz) for its 0.17 fA, which at gmin
  1e-18 is the diode's own current. At gmin 1e-15 the same well carried 1.61 fA, mostly gmin
  current, and its .noise figure was about ten times its real shot noise.

The pseudo-resistor line of the budget is therefore taken from 4kT Re(Y), in the
(kT/Cf)(2/pi)[atan(20 kHz/f_low) - atan(20 Hz/f_low)] form, with R from a block run. At ff_hot
``benches/blocks/pseudores_op.sp`` gives R = 143 Gohm and 4.8 uV differential by that formula
(fast-settle switches open, schematic).
If the channel reads 30 dB low at ff_hot as it does at tt (not run), .noise puts this line near
0.15 uV, so the noise row's .noise figure misses most of it.

The pw2dn series resistance
---------------------------

The kit's pw2dn model gives rs as 900e-12, which ngspice divides by the area in um², so a
10 um² well gets about 1e-10 ohm, or 1e10 S, on its node (a forward drop at 1 mA and 10 mA
shows no series resistance at all). Against that conductance the
solver cannot resolve microamps of current at the well node, and a teraohm node then lands
anywhere. In ``pseudores_op.sp`` with the kit's rs, ``in`` settled at 0 V instead of 4.9 mV above
fol, and the chain read 1.05 Tohm instead of 3.05 Tohm at tt (54 Gohm instead of 155 Gohm at
ff_hot), in a run at gmin 1e-15 before the fast-settle switches moved into the cell. The same
rounding drops the wells' capacitance and noise from the ac matrix. With rs fixed, gmin 1e-18 and
the cell as it is now, the bench gives ``in`` 0.48 mV above fol and 3.09 Tohm at tt.

Every deck that holds a pseudores must therefore set rs with ``altermod`` before its first
analysis, one line per well::

    altermod d.xpr.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn rs=900

The value 900 is the kit's own figure in the units of its area and gives about 90 ohm, which
has no effect at these currents.

How the channel benches use this
--------------------------------

- Every channel deck restores the wells' rs (benches/kit_fixes.spice).
- The noise deck puts the six chain devices of the two pseudores on tnoimod 0
  (benches/pseudores_noise.spice), since pass 3 above lands within 1.3 dB of 4kT Re(Y). In the
  channel's noise run at tt the pseudores group then reads 2.1 uV of the 8.9 uV total, against
  0.08 uV with the kit's model (bench noise, schematic).
- The input pair stays on the kit's model, so its white noise reads about 2.2 dB under 2qI in
  the noise row.

The pseudo-resistor table above is from the cell as it is now (lvt follower in the substrate, three
fast-settle switches open with settle at vss) at gmin 1e-18. At gmin 1e-15, before the switches moved
into the cell, the same bench gave -30.7 dB in pass 1, -12.9 dB to -21.1 dB in pass 2 (the gmin
current's shot noise in the wells filled part of the gap) and +1.37 dB to +1.40 dB in pass 3. The
input device's table is unchanged between the two runners.
