Design failures
===============

Each entry is a failure met while building the channel: what failed, its cause, and the fix.

OTA stuck with both outputs at vdd
----------------------------------

- Failed: ngspice's operating point at ss_cold put both outputs at vdd with the pair cut off, and the
  first stand-in start-up left the channel there from power-down.
- Cause: the OTA has a second stable state. The followers lift the inputs with the outputs, and above about
  1.3 V of output the pair has no headroom left, so only the loads conduct.
- Fix: pull-downs on both outputs while enable is low, released at the early tap. The start-up bench starts in
  that state and must leave it. In the small-signal benches a first operating point is solved with the outputs
  tied to 0.55 vdd through 1 kohm, then the ties are opened (benches/operating_point.spice).

vcm frozen low after start-up
-----------------------------

- Failed: with the divider switched off in power-down, vcm reached only about 89% of 0.55 vdd when the
  bypass opened, and its 60 Tohm filter then held that for seconds.
- Cause: the divider's 2 Mohm into the 5 pF filter capacitor has a time constant of 10 us against a 20 us
  delay.
- Fix: the divider stays on in power-down (0.23 uA), and the bypass is closed then, so vcm is settled
  before enable rises.

Teraohm nodes lost to the kit's well diodes
-------------------------------------------

- Failed: with the pw2dn diodes in the schematic, the pseudo-resistor's input sat at 0 V and the chain read
  1 Tohm instead of 3 Tohm at tt. vcm_div solved at 0.43 V in the start-up bench.
- Cause: the kit's pw2dn and ps2dn models carry rs = 900e-12, which ngspice divides by the junction area,
  about 1e10 S on each well node. Next to a teraohm node the solution is lost in rounding, with no warning.
- Fix: every deck sets rs back to 900 (ohm um2) on each such diode before its first analysis
  (benches/kit_fixes.spice).

Pseudo-resistor noise read 30 dB low
------------------------------------

- Failed: .noise put the pseudo-resistors at 0.08 uV of output noise at tt.
- Cause: the kit's holistic thermal noise model (tnoimod 1) reads a zero-biased device far under its Nyquist
  noise 4kT Re(Y). The known-answer bench shows -26.5 dB to -29.8 dB for the channel part.
- Fix: the noise deck puts the six chain devices on the charge-based model (tnoimod 0), which the same bench
  puts within 1.5 dB of 4kT Re(Y) (benches/pseudores_noise.spice). The pseudo-resistor group now reads
  2.0 uV at tt (bench noise, schematic).

Input offset from gmin at ss_cold
---------------------------------

- Failed: each input sat 41 mV from its follower node at ss_cold (block bench pseudores_op, schematic).
- Cause: gmin (1e-15 S) across each p-well to deep n-well junction pushes 1.4 fA into the inner chain nodes,
  and the chain is 30 Tohm at ss_cold.
- Fix: gmin at 1e-18, which the specification's "1e-15 or less" allows. The offset is 0.13 mV at ss_cold
  (bench op, schematic).

Loop-gain phase off by 360 deg
------------------------------

- Failed: one common-mode loop reported 426 deg of phase margin.
- Cause: the continuous phase of the loop gain started one turn off.
- Fix: the stability bench folds the margin into -180 deg to 180 deg.

THD at ff_hot from the fast-settle switch
-----------------------------------------

- Failed: THD of the SAR samples was 0.29% at ff_hot against 0.1% (0.013% at tt), in bench main on the
  schematic.
- Cause: the open fast-settle switch had its p-well on the follower node, so its input-side junction saw the
  whole 0.25 V between follower node and input at the THD row and conducted in forward bias. A run with that
  junction removed gave 0.038% (bench main at ff_hot, schematic with that junction's areas set to zero).
- Fix: the switch is split into three inside pseudores, one across each chain device in that device's p-well.
  THD at ff_hot is now 0.072% (signoff run, schematic).

Operating point in the second stable state
------------------------------------------

- Failed: at ss_cold, 8 of 20 psrr samples read 15 dB to 29 dB and one stability run found no crossover
  (signoff run, schematic).
- Cause: ngspice's direct Newton iteration does not converge at ss_cold, and the gmin stepping that follows
  lands in either stable state, whatever ties or nodesets came before.
- Fix: with the split switch the runs land in the working state, but nothing guarantees it. Bench noise and
  bench psrr now stop with an error when their own transfer shows a dead channel, and bench op does when the
  outputs sit away from 0.55 vdd, so a run in the wrong state fails instead of passing.

Last port of a long .subckt line dropped
----------------------------------------

- Failed: after biasgen gained the pin fold_ok, ngspice stopped with "Too many parameters for subcircuit type
  biasgen" in every bench.
- Cause: xschem comments out the top cell's .subckt line, and a line that long is continued on a second
  commented line (``*+ vb_cmtail``). The netlist rule of the Makefile restored only the first line.
- Fix: the rule also restores the continuation lines that follow .subckt.

inp and inn shorted in the first layout
---------------------------------------

- Failed: the first extraction of the core reported the ports inp and inn shorted.
- Cause: the gate stubs of both pair rows were drawn at each unit's centre, and the crossed rows put an A
  unit above a B unit, so a stub of one row ran into the stub of the other.
- Fix: the stubs of the upper row sit 2.5 um left of the unit centre and those of the lower row 2.5 um right
  (layout/core.tcl). Each input keeps three short and two long stubs, and the extraction gives 95.55 fF on
  inp against 95.54 fF on inn.

Bleed gates and a bleed source left open
----------------------------------------

- Failed: LVS counted 19 nfets against 16, with three bleed gates on a net of their own and one source
  unconnected.
- Cause: the metal1 links between the two bleed rows' gate straps were drawn 0.8 um beyond the straps' ends,
  and the foldn-side source line of the lower row stopped short of its outermost column.
- Fix: the links run inside the straps and the source line reaches the last column. LVS then matched 70
  devices and 16 ports (signoff run signoff/core.toml).

Follower sinks out of saturation under the tone
-----------------------------------------------

- Failed: with the full-scale tone playing, the follower sinks' margin fell to -25 mV at ss_cold (at the SAR
  samples) and to -41 mV at ss and 0 C with low passives (over the record), where it was 129 mV at DC (bench
  main, schematic).
- Cause: the follower node swings with the output, 177 mV peak, and the 0.67 V shift left the sink about
  0.22 V at DC. At 1 uA per square the sink needs about 90 mV (bench op, ss_cold). Raising the input common
  mode alone does not help, because the inputs also carry about 70 mV of common-mode signal, which the tail
  cannot spare at ss and 0 C.
- Fix: the follower is an nfet_01v8_lvt (8/2) in the substrate, whose body effect cuts the swing at the sink
  to 0.85 of the output's. The sinks run at 0.25 uA per square from their own diode, for a lower vdsat, and
  the input common mode sits between the tail's and the sinks' needs. The sinks now keep 79 mV at ss_cold and
  60 mV at the low-passive crossing, the tail 64 mV and 53 mV (bench main, schematic).

Output cascodes in triode on the peaks
--------------------------------------

- Failed: at ff, 1.62 V and 70 C the pfet cascodes' margin fell to -28 mV on the tone's peaks (bench main,
  crossing ff_hot_1v62, schematic).
- Cause: with the outputs at 0.55 vdd the output top has about 110 mV in all at 1.62 V once the peak is taken,
  while the bottom has about 260 mV. Moving the cascode bias alone would take the load's margin below 50 mV at
  ss with high or low passives.
- Fix: output common mode at 0.5 vdd (divider tap moved by one unit), pfet cascode bias 0.48 V below vdd and
  nfet cascode bias 0.46 V above vss. The cascodes keep 61 mV there (bench main, schematic).

Headroom figure set by the SAR's kick
-------------------------------------

- Failed: the least margin over the continuous record sat 90 mV to 140 mV below the same stack's least at the
  SAR samples, always on the mirror or the pair (bench main at tt and ss_cold, schematic).
- Cause: at each track edge the SAR capacitor, reset to vdd/2, shares charge with the output. For about 100 ns
  the fold node rises and the mirror current jumps, and the mirror's margin dips below zero.
- Fix: the stacks are judged at the SAR samples, where the output must have settled. The continuous least is
  printed as headroom_any_time_mv and not judged.

Small-signal benches in the second stable state again
-----------------------------------------------------

- Failed: after the follower change, 6 of 20 psrr samples at ss_cold and the op bench at two ss crossings
  solved to both outputs at vdd (bench psrr and bench op, schematic).
- Cause: the lvt followers lift the inputs higher in that state, so it is a firmer DC solution, and the
  steering ties are open when the analysis solves its own operating point.
- Fix: bench-side clamps 0.2 V above 0.5 vdd on both outputs (benches/operating_point.spice). They carry
  0.1 nA to 0.3 nA at the working point, and bench op fails if they carry more than 1 nA.

Loop-gain copy off its working point at gmin 1e-18
--------------------------------------------------

- Failed: in block bench core_loop, both loop gains read -30 dB to -160 dB with the SAR switch open, after the
  bench moved from its own runner (gmin 1e-15) to signoff (gmin 1e-18).
- Cause: with the switch open each SAR capacitor floats, and the solver landed with the outputs near 0.26 V.
- Fix: 1 Gohm from each SAR capacitor to vdd/2 stands in for the SAR's reset switch. Both loops then show their
  margins with the switch open and closed.

Restart with the tone playing leaves an offset
----------------------------------------------

- Failed: after a restart, bench pressure at tt kept 353 mV of differential offset 1 ms to 2 ms after the
  step (supervisor as merged, extracted core).
- Cause: the fast-settle switches empty Cf while the tone plays, so the output keeps the stimulus of the
  moment they open, and the pseudo-resistor removes it only over seconds (design review case V1).
- Fix: none that meets 10 mV within 1 ms with the tone playing. Supply steps no longer reset Cf at all (the
  vcm window closes only the vcm bypass). The offset rows of the restarting events stand in signoff/pending.

Hard clip with both fold nodes fed
----------------------------------

- Failed: a hard clip or the pressure step could leave one output held low while the fold detector stayed
  quiet, so no restart came.
- Cause: an input driven beyond the far rail keeps its pair device in triode, so both fold diodes still carry
  current.
- Fix: a second detector compares the lower output with 0.4 vdd and, after about 600 us, asks for a restart.
  Its filter releases at once, so a tone that only clips at its peaks does not act.

Glitch on vcm_div from a switched divider
-----------------------------------------

- Failed: a fast divider switched together with the vcm bypass put a 45 mV glitch on vcm_div at each opening,
  which the window comparator took for a new trip.
- Cause: the divider's tap moved as its switches changed state.
- Fix: the fast divider stays on while the channel is enabled, in parallel with the slow one.

Fast divider left at 0.55 vdd
-----------------------------

- Failed: after the recovery supervisor joined the 0.5 vdd bias, bench op stopped with the outputs at 0.986 V
  at tt.
- Cause: the supervisor's fast divider, 400 kohm in parallel with the 8 Mohm slow divider, still had its tap at
  9 of 20 units, so it set vcm_div to 0.55 vdd.
- Fix: the tap moved to 10 of 20 units. Bench op then read 0.898 V and vcm 7 uV from vcm_div at tt (extracted
  core).

Inner nets of the extracted core
--------------------------------

- Failed: bench op stopped on a singular matrix at node xdut.xcore.xcmfb.cmtail once the core was extracted.
- Cause: the bench-side copies of the stack devices named the core's inner nets as in the schematic
  (xdut.xcore.xota.tail). The extraction names them xota_tail, so the copies hung on new, floating nodes.
- Fix: benches/stacks.spice and benches/headroom.spice name the extraction's nets. These two files then do not
  run with --schematic.

Supervisor nodeset in the stability bench
-----------------------------------------

- Failed: in the signoff run after the supervisor joined, bench stability stopped at every corner with a
  .nodeset syntax error, so rows pm_main and pm_cmfb gave no value.
- Cause: the supervisor's first guess named xdut nets in benches/operating_point.spice, which bench stability
  also includes, but that bench instantiates the frame and the core without xdut.
- Fix: the guess moved to benches/supervisor_rest.spice for the benches that hold the whole channel, and bench
  stability names its own nets. It then gave 77.1 deg to 77.4 deg and 62.5 deg to 64.6 deg (signoff sim at each
  corner, extracted core).

Supply step at ss_cold empties the inputs
-----------------------------------------

- Failed: bench supply_step left 293.9 mV of offset at ss_cold (signoff run, extracted core). The design
  review had put this down to a restart, but a run with the supervisor's nodes saved (supply_step at ss_cold)
  shows that no restart fires.
- Cause: vdd falls by 0.36 V in 1 us while the inputs still sit near 0.5 V, held by Cf and the pseudo-resistors.
  At ss_cold the pair needs about 1 V of source-gate voltage, so the tail runs out of room, the fold nodes
  collapse within 2 us, and both outputs go to vdd and then to vss for about 12 us. The inputs follow through Cf
  to 0 V and lose their charge, so the channel keeps the tone's value at the step (the step comes at a peak).
- Attempt 1: the recovery supervisor. It does not act, because the event is shorter than its filters.
- Attempt 2: lvt input pair (pfet_01v8_lvt in place of pfet_01v8, schematic core, supply_step at ss_cold). The
  step then left 9.5 mV, but the pair sat in triode at the fold nodes' level, so THD was 3.2% before the step
  and the gain -1.2 dB. Not kept. A lower-threshold pair needs lower fold nodes, a change of the core.
- Attempt 3: regular-threshold followers (nfet_01v8 in place of nfet_01v8_lvt in pseudores, same size), which
  put the inputs about 0.14 V lower. The step then left 14.6 mV at ss_cold, 0.54 mV at tt and 14.5 mV at
  ff_hot, and bench main at ss_cold gave 170 mV of tail headroom and 0.013% THD. But the follower sinks left
  saturation in the tone's troughs (headroom -13.3 mV against the 50 mV of row headroom, main at ss_cold), so
  the change was not kept. The tail and the follower sinks share the room at ss_cold, and neither follower
  leaves both 50 mV.
- Open: the row stays in signoff/pending with its figure.

Clipping at ff_hot leaves offset
--------------------------------

- Failed: bench clip left 19.1 mV of offset at ff_hot (0.5 mV before the ramp). A run with the supervisor's
  nodes saved shows no restart.
- Cause: while the outputs clip, the inputs leave virtual ground, and the pseudo-resistor chains and their
  junctions conduct unevenly at 70 C, so charge is lost from Cf.
- Attempt 2: four and five chain devices in each pseudo-resistor, for less voltage on each device. Neither run
  finished: ngspice stopped with a time step too small during start-up at ff_hot (clip), so no figure came of it.
- Attempt 3: the regular-threshold followers of the supply-step entry above. Clip at ff_hot then left 16.7 mV,
  and the follower sinks lost their headroom at ss_cold, so the change was not kept.
- Open: the row stays in signoff/pending with its figure.

Restart while the tone plays
----------------------------

- Failed: overload_offset 305 mV to 373 mV and pressure_offset 300 mV to 374 mV at every corner.
- Cause: the supervisor restarts the channel (the overload filter during the burst, the stuck-output detector
  after the pressure step), and the fast-settle switches store the stimulus at the moment they open (design
  review V1). A run with the nodes saved (pressure at tt) shows the restart about 600 us after the step and the
  release near a tone peak.
- Attempt 1: hard release, as built.
- Attempt 2: slow release. The settle pull-down starved by eight 0.42/20 nfets on vb_cmtail and a 22 um MIM on
  settle, so the switches open over about 0.45 ms. Pressure at tt left 92.5 mV, overload at tt 351 mV (the
  release fell inside the burst). The start-up release slowed as well, so the channel kept 250 mV of the tone
  at start-up and THD before the event rose to 0.12%.
- Attempt 3: slow release with the stuck-output detector four times faster (25 um MIM). The detector then fired
  in normal operation on every negative half period of a full-scale tone with an offset, and the channel kept
  restarting (overload at tt: THD 74% before the burst). Not kept.
- Open: with the restart about 0.6 ms after the event, too little of the 1 ms is left for a release slow enough
  to keep the tone, and design review V1 shows that no release schedule reaches 10 mV within 1 ms. Both rows
  stay in signoff/pending with their figures.

Model noise high with the open-loop input capacitance
-----------------------------------------------------

- Failed: the model read 10.76 uV against 9.08 uV from the channel's .noise at tt (1.48 dB, bench model).
- Cause: the OTA block run reads the pair's input capacitance open loop, where the fold nodes follow the
  gates and multiply the gate-drain capacitance (3.99 pF at 1 kHz). In the closed loop the fold nodes stay
  still.
- Fix: Cx is read at 1 GHz, above the fold pole (2.13 pF at tt), and the model reads 8.80 uV (0.27 dB). The
  signal gain and the common-mode conversion use the common-mode input capacitance instead (0.09 pF at tt),
  since the tail follows the inputs there. With the 1 GHz value in the signal gain as well, the model's gain
  was 0.79 dB at ff_hot against 0.69 dB of the loop run.

Model noise low at ss_cold
--------------------------

- Failed: the model read 7.67 uV against 9.10 uV at ss_cold (1.48 dB, bench model).
- Cause: the MIM corner moves C0 to 3.78 pF and not the sensor, so output common-mode noise from the bias
  lines (bleed, tail and load mirrors of biasgen) turns into differential noise. Bench noise shows it as
  3.74 uV of biasgen. The model had no such term.
- Fix: ota.sp runs a .noise of the output common mode, and the model adds it times the conversion
  2(b - a)/(a + b) of the two input halves (0.10 dB at ss_cold).

Model's vcm stand-in defeated the vcm filter
--------------------------------------------

- Failed: the model gave 29 dB of PSRR at ff_hot from the C0 miss alone.
- Cause: 1 Mohm from vcm to vcm_div, which the block runs used to set vcm in DC, made vcm follow the supply
  at 217 Hz (common-mode supply gain 0.49).
- Fix: 1e9 H in its place, a short in DC and open in band (supply gain 0.0044, 70 dB at ff_hot).

Loop run lost its operating point
---------------------------------

- Failed: the closed-loop block run fell back on a transient operating point with the inputs at 0.59 V
  instead of 0.39 V at tt, and once with both outputs near 0.26 V.
- Cause: teraohm input nodes at gmin 1e-18, with vcm hanging on its own teraohm filter and no start-up block.
- Fix: vcm and the outputs are held in DC by 1e9 H, and the first operating point is solved with the
  fast-settle switches closed, then again with them open, so that each solution starts from the last. The bench
  fails on a fall-back to a transient operating point.

Sense resistance read from the resistor instances
-------------------------------------------------

- Failed: at ff_hot the sense resistance read from ngspice's resistor instances was lower than the core's
  whole output resistance, so the intrinsic gain had no solution.
- Cause: the instance value leaves out the temperature coefficient. The strip measured by its current reads
  2.3% higher than the instance value at 70 C and 1.4% lower at 0 C, which agrees with that.
- Fix: passives.sp measures one sense strip at the corner by its current (361 kohm at ff_hot, 400 kohm at
  tt, 435 kohm at ss_cold).

Loop collapse at ss_cold
------------------------

- Failed: row out_1pct (stretch, 0.6 V rms) at ss_cold: 0.50 V rms (bench model).
- Cause: a 0.525 V rms tone throws the closed-loop block run into the state with both outputs at vdd on each
  positive peak, while 0.50 V rms gives 0.11% THD. The run saves no input node, so the path is not confirmed.
  The likely one is the common mode that the sensor puts on the inputs, which the pair's tail cannot follow
  at 1.62 V and 0 C (design review case 11).
- Open: no change to the circuit was made. The row is a stretch row.

Restart on a full-scale tone at ss_cold
---------------------------------------

- Failed: with a tone of 0.25 V rms stimulus (230 mV rms of output) at ss_cold, the channel restarted at 100 Hz
  and 200 Hz, and with 0.35 V rms at 1 kHz (bench tone, SAR held in tracking, extracted core, make datasheet). At
  200 Hz the restart came after about 27 ms of the tone. At 1 kHz and 0.35 V rms the restart stored 380 mV on
  Cf, and about 0.45 ms later both outputs went to vdd (the second stable state, fold_ok and alarm high) and
  stayed there for the last 2 ms of the record with the restart latch reset. The same sweep passed at 20 Hz,
  50 Hz and 500 Hz to 20 kHz, and at 0.42 V rms and 0.5 V rms at 1 kHz.
- Cause: at ss_cold the output common mode is 0.807 V and the full-scale tone takes each output down to about
  0.64 V, under the stuck-output detector's 0.4 vdd (0.648 V). A run with the supervisor's nodes saved (200 Hz)
  shows its filter charging a little on each negative peak and not draining between them, until it fires. At
  1 kHz and 0.35 V rms the latch was set while the detector's comparator output (low_out) crossed 0.62 V slowly
  as an output passed 0.4 vdd, with the filter still at 0 V. After a restart that stores several hundred mV the
  supervisor did not bring the channel out of the second stable state.
- Fix: the detector compares with 0.35 vdd from the fast divider (tap 13 of 20 in place of 12), between the
  0.39 vdd of a full-scale trough at ss_cold and the 0.32 vdd or less of an output held low after a pressure
  step. Bench tone at ss_cold then gave 0.016% and 0.017% THD at 100 Hz and 200 Hz at full scale and 0.029% and
  0.031% with 0.35 V rms of stimulus, without a restart. Bench pressure at tt and ff_hot still restarted (common
  mode within 3.4 mV), and bench overload at ss_cold gave the figures of before. Clip at ss_cold now restarts
  during the ramp and leaves 16.6 mV instead of 1.6 mV (single signoff sim runs, extracted core). The new row
  low_tone_thd holds a full-scale tone at 100 Hz and 200 Hz at every corner.
- First try: 0.25 vdd (tap 15). The tones passed, but an output held low after a pressure step rises above
  0.25 vdd on every tone period, so the detector never fired at tt and ff_hot (989 mV and 1018 mV of offset,
  THD 2.1% and 0.66%), and clip at ss_cold was left with 720 mV.
- Why the supervisor left the channel in the second stable state after that restart is in the next note.

Restart pulse stepped over by bench tone
----------------------------------------

- Failed: after the restart at 1 kHz and 0.35 V rms above, both outputs stayed at vdd with the alarm high and
  the restart latch reset for the last 2 ms of the record.
- Cause: the restart request is a pulse of about 0.1 us at the rising edge of alarm, late and enable together,
  and bench tone steps by a 2000th of a period (0.5 us at 1 kHz, 5 us at 100 Hz), so ngspice stepped over the
  pulse. A copy with the old 0.4 vdd threshold at 0.35 V rms, 100 Hz and ss_cold showed it: at the bench's step
  the alarm rose 11 times in 62 ms and the channel restarted once, while with a 50 ns step the first alarm
  (2.096 ms) restarted the channel at once and it was back at its common mode 0.1 ms later (signoff sim of the
  copy, extracted core). The 1 kHz case itself no longer arises in that copy (the stuck filter peaks at 0.1 V),
  so it was not replayed.
- Fix: bench tone saves the alarm, and its post voids a record in which the alarm rose after the tone started.
  Bench tone at ss_cold then gave 0.0158% and 0.0168% THD at 100 Hz and 200 Hz at full scale, with the alarm
  low throughout (signoff sim, extracted core). The event benches (supply_step, overload, pressure, clip) step
  by 50 ns at most; benches ramp and supply step by up to 200 ns, which was not shown to resolve the pulse.

psrr sample in a false state after the threshold change
-------------------------------------------------------

- Failed: after the stuck-output threshold moved to 0.35 vdd, bench psrr at ff_hot gave 39.3 dB at sample 13,
  with 29.6 mV of offset and the signal 0.34 dB high (make datasheet, extracted core). With the old threshold
  the same samples gave 55.4 dB at worst.
- Cause: the last steering op of that sample fell back on a transient operating point, whose path through low
  outputs charged the stuck-output filter, so the op settled with the supervisor in another state.
- Fix: benches/supervisor_rest.spice also guesses the stuck filter at rest (0 V). psrr then gave 55.3 dB at
  ff_hot, 51.8 dB at ss_cold and 77.1 dB at tt at worst over 20 samples (signoff sim, extracted core).

Model sweep at ss_cold after the merges
---------------------------------------

- Failed: bench model stopped at ss_cold with 65.7% THD at the lowest level of its closed-loop sweep (clean-clone
  CI run of aeb881a, and a single run after it), where the run before the merges gave 0.11% at 0.50 V rms.
- Cause: the loop deck's first time step. The operating point was sound (input offset 0.1 mV, outputs at 0.5 vdd),
  but both outputs reached vdd within 50 us of t = 0 and came back only at 0.7 ms, so the first level read as
  clipped. The outputs were tied to 0.5 vdd through 1e9 H; at a 10 ns step L/h is 1e17, far above every
  conductance of the deck. Copies of the deck with the ties at 1e7 H or 1e8 H, or with 0.2 us steps, started
  cleanly; with 0.5 us steps the first step failed, and with the ties unchanged and more vectors saved ngspice
  stopped at 10 ns with 'timestep too small'. The hand-drawn netlists' device order changed the matrix enough
  to tip it at ss_cold.
- Fix: the ties are 1e7 H (63 Gohm at 1 kHz, under 50 pA over a period). Bench model then gave at tt, ss_cold
  and ff_hot dr_db 100.3, 94.9 and 97.5 dB, noise_error_db 0.27, 0.10 and 0.15 dB, out_1pct_vrms 0.91, 0.50
  and 1.06 V (single signoff sim runs, extracted core, schematic frame).

THD after the overload at ss_cold
---------------------------------

- Failed: overload_thd 0.101% to 0.102% at ss_cold against 0.1% (0.022% at tt, 0.035% at ff_hot), with
  0.0187% before the burst (signoff run of signoff/visel.toml, and signoff sim overload at ss_cold; extracted
  core, schematic frame). Each attempt below is a signoff sim of overload at ss_cold on a copy with the changed
  bias, and the headroom figures are signoff sim of main on the same copies (extracted core, schematic frame).
- Cause: the restart during the burst leaves about 305 mV of differential offset on Cf (overload_offset). In
  the window after the burst the outputs span 0.79 V to 1.15 V on the p side and 0.52 V to 0.81 V on the n
  side at 1.62 V, so the full-scale tone runs one output into the top of its stack and the other into the
  bottom.
- Attempt 1: as built, pfet cascode bias 0.48 V below vdd and nfet cascode bias 0.46 V above vss: 0.1011%.
- Attempt 2: pfet cascode bias 0.40 V below vdd (RPCAS 481 to 401 squares), for more room at the top:
  0.1020%. The top was not what set the figure.
- Attempt 3: both cascode biases at 0.40 V (RNCAS 230 to 200 squares as well): 0.0905%, and with the pfet bias
  back at 0.48 V and only the nfet bias at 0.40 V, 0.0903%. Row headroom then missed: the nfet mirrors kept
  34.6 mV at ff_hot (89.6 mV before) and 25.1 mV at the crossing ss_cold_rc_low (72.5 mV before), while at
  ss_cold the least stayed the tail's 64.6 mV (main at ss_cold, at ff_hot and at that crossing). Not kept.
- Attempt 4: the nfet bias halfway, at 0.44 V (RNCAS 219 squares), which keeps the mirrors at 69.6 mV at
  ff_hot and 55.3 mV at ss_cold_rc_low: 0.1030%. Not kept.
- Open: the nfet cascode bias trades the mirror's margin at ff_hot and low passives against the output's room
  at ss_cold, and no value meets both. The figure follows from the restart's offset, which design review V1
  shows to be out of reach. The row stays in signoff/pending with its figure.

Restarts on tones above full scale at low frequency
---------------------------------------------------

- Failed: at ss_cold, 100 Hz and 200 Hz, with 420 mV and 500 mV rms of stimulus (387 mV and 461 mV rms of
  output, above full scale and under clipping), the supervisor's alarm rose in the troughs of the tone, and at
  100 Hz the channel restarted twice in the 62 ms record at 420 mV rms and once at 500 mV rms (outputs to
  11 mV, then back with 0.3 V to 0.5 V of differential offset; the 200 Hz records were not read for
  restarts), so bench tone refused the records (the level sweep of make datasheet, which fell to the
  100 Hz and 200 Hz of row low_tone_thd; extracted core). At 1 kHz every level up to 500 mV rms ran with the
  alarm low (0.094% THD at 461 mV rms of output), and at 350 mV rms of stimulus THD was 0.029% and 0.031% at
  100 Hz and 200 Hz.
- Cause: the stuck-output detector keys on time alone. It compares the lower output with 0.35 vdd and attacks
  over about 600 us, so that a 1 kHz tone clipping on its troughs does not act. At 100 Hz a trough below
  0.35 vdd lasts several ms, as long as an output held low after a pressure step, and the detector cannot tell
  the two apart. A full-scale tone's troughs reach 0.39 vdd and stay clear.
- Fix: after a design review (case F2), the stuck-output alarm arms only when the lower output falls quickly
  into the alarm band, which a step does and a tone does not (next two entries). Bench clip_low, the clip ramp
  at 100 Hz to 1 V rms of output, then ran with no restart at tt and ss_cold (2.5 mV and 2.3 mV of offset,
  extracted core, schematic frame), and row low_tone_clip holds it at every corner.

Datasheet's level sweep at the wrong frequency
----------------------------------------------

- Failed: make datasheet's THD sweep over output level ran at 100 Hz and 200 Hz instead of 1 kHz, 14 runs in
  place of 7, and tools/datasheet.py stopped with "only 0 runs of the stim_peak sweep".
- Cause: row low_tone_thd gives bench tone stim_hz = [100, 200], and the target's --at stim_peak left stim_hz
  to the row, so signoff swept both.
- Fix: the target pins --at stim_hz=1000, and tools/datasheet.py reads only run folders named with that
  frequency, so a sweep at another frequency stops it rather than entering the tables.

Pressure step not armed
-----------------------

- Failed: with the stuck-output alarm armed only by a fall from 0.45 vdd to 0.35 vdd within about 11 us, bench
  pressure at tt kept 989 mV of offset with no restart, and pressure_cm (78.6 mV) and pressure_thd (2.06%)
  missed, two rows met before (signoff sim, extracted core, schematic frame).
- Cause: a full-scale trough already takes the lower output to 0.40 vdd at tt and 0.39 vdd at ss_cold, so a
  step that lands in a trough finds the window closed, and the held output never rises back over 0.45 vdd to
  re-arm it.
- Fix: the upper level moved to 0.375 vdd, a tap between units 12 and 13 of the fast divider (unit 13 split
  in halves), under every full-scale trough. Bench pressure then restarted once at tt and ss_cold (common
  mode within 2.7 mV and 6.6 mV, THD 0.015% and 0.033%), and clip_low at 100 Hz still ran with no restart.

Stuck filter too slow behind its Schmitt trigger
------------------------------------------------

- Failed: once a Schmitt trigger followed the stuck-output filter, a held output restarted nothing in 1.2 ms
  (block bench startup_restart, tt).
- Cause: the starved stack charges the filter at about 3.8 nA, which took the old 5 pF to 0.92 V in 1.19 ms,
  under the trigger's upper level of about 1.1 V.
- Fix: the filter capacitor went from 50x50 to 37x37 um (2.7 pF), for a restart 762 us after the output
  falls.

Start-up block benches out of date
----------------------------------

- Failed: the block benches startup_sequence and startup_restart instantiated the start-up block with 10 pins
  against the subcircuit's 12, so they had not run since the supervisor joined. No row reads them.
- Cause: the supervisor's pins were added to the cell and the channel top but not to the block benches.
- Fix: the new pins, bias-line stand-ins on their own supply, and a stretch of each supervisor case in
  startup_restart.

Overflow alarm on events inside the range
-----------------------------------------

- Failed: the supervisor's overflow alarm (a 1/50 slice of the overflow device against a 1 uA sink, both
  outputs above 0.35 vdd for about 10 us) restarted the channel after the supply step at ss_cold in a run with
  a 100 ns step (297 mV of offset left, against 15.0 mV with a 50 ns step and no restart). The stuck-output
  alarm cannot act there, since both outputs stay near 0.5 vdd (signoff sim of copies, extracted core,
  schematic frame). Bench overload at ss_cold also restarted five times around the burst, by an alarm the run
  did not record.
- Cause: after the drop to 1.62 V the inputs sit near the new vovf, so about half the tail flows through the
  overflow device for as long as the pseudo-resistors take to move the inputs, and the alarm sits on its
  threshold.
- Fix: the alarm and the sense slice were removed. The removal rested on bench stuck_tran, which seemed to show
  the lifted inputs returning within 1 ms without a restart, but that bench held a power-down (next entry), so
  the state that the alarm was meant for is open again.


vovf sink without room at ss_cold
---------------------------------

- Failed: the vovf replica's sink, a copy of the bleed reference (nfet 2/4 on vb_bleed with five 1/122.7
  strips), ran in triode at 1.64 uA instead of 2 uA at ss_cold (schematic DC check).
- Cause: its degeneration drops about 0.4 V, and vovf sits near 0.43 V there.
- Fix: an 8/4 copy of the iref diode on vb_cmtail without degeneration, which carries 1.96 uA, 2.00 uA and
  2.04 uA at ss_cold, tt and ff_hot.

Tail under vdsat in full overflow
---------------------------------

- Failed: with the inputs charged high, so that the overflow halves carry the whole tail, the tail sits 11 mV,
  30 mV and 53 mV under its vdsat at ss_cold, tt and ff_hot and carries 88 uA, 86 uA and 80 uA (schematic DC
  check).
- Cause: vovf sits I R (1/224 strip at 2 uA, 163 mV to 128 mV over the resistor corners) plus one pair Vsg
  under vdd, so the tail keeps about I R less the overflow's extra Vsg. Keeping the working inputs 100 mV under
  vovf at ss_cold leaves no more room, and I R follows the resistor corner while the tail's vdsat does not.
- Open: each fold node still gets at least 40 uA against the 30 uA fixed bleed, so the second stable state
  stays removed at every corner (row stuck_dc). Full room would need an I R that does not follow the resistor
  corner, or a tail with a lower vdsat.

Overflow row without enough well taps
-------------------------------------

- Failed: the first drawn overflow row, with n-taps at its ends only, broke Magic's rule LU.3 (p-diffusion more
  than 15 um from an n-tap).
- Cause: the row is about 30 um long from tap to tap.
- Fix: an n-tap ring around the row, which sits above the tail in its own n-well tied to the tail, since the
  pair's well had no room for 51 more fingers.

DC check from the old state fell back on a transient operating point
--------------------------------------------------------------------

- Failed: bench stuck_dc, a plain operating point from a guess with both outputs at vdd, gave 93 mV of
  common-mode error at ss_cold and 76 mV at ff_hot in the signoff run after the supervisor was rebuilt, with
  the fast-settle switches closed and the delay capacitor at 0.61 V.
- Cause: gmin and source stepping failed from that guess, and ngspice's transient operating point started the
  channel afresh and stopped halfway through the start-up sequence. More first guesses of the supervisor's nodes
  and continuation from outputs tied at vdd did not help: the continuation fails exactly where the old state
  ceases to be a solution, and the fallback hides that.
- Fix: the bench holds both outputs through 1 kohm from a source swept from 0.5 vdd + 0.1 V to vdd, which
  converges at every point, and reports the least current the channel pulls down on its outputs (2.1 uA to
  10.2 uA over the corners, extracted core). With the replica's drop resistor shorted it reads -19.6 uA at tt
  and -19.2 uA at ff_hot.

Stuck-state bench with a hidden power-down
------------------------------------------

- Failed: bench stuck_tran, meant to start in the old second stable state with enable high and no power-down,
  counted one restart at every corner and showed the channel back in regulation, which was taken as proof that
  the state needs no alarm.
- Cause: the bench kept the fixture's default enable wave, which falls at 1 us and rises at 10 us, so every run
  went through a power-down and a fresh start-up.
- Fix: the bench holds enable high for its whole record. It then shows, with no restart, 20 mV, 52 mV and
  670 mV of common-mode error and 451 mV, 480 mV and 190 mV between the inputs and their follower nodes after
  1 ms at ss_cold, tt and ff_hot (signoff sim, extracted core, schematic frame). Rows stuck_cm, stuck_offset and
  stuck_inputs stand in signoff/pending with these figures.

PSRR at ss_cold with the overflow device
----------------------------------------

- Failed: row psrr at ss_cold read 38.9 dB at its worst of 20 mismatch samples, against 40 dB (signoff sim of
  psrr at ss_cold with the 300 us transient operating point, extracted core, schematic frame; the other samples
  read 42.5 dB to 50.5 dB). Before the overflow device the worst was 51.8 dB. In the whole signoff run before
  the longer transient operating point, 12 of the 60 samples stopped with the channel off its working point.
- Cause, as far as the runs show: at ss_cold the working inputs sit only 123 mV under vovf, so the overflow
  halves carry 4.65 uA of the tail. vovf follows vdd through its replica while the tail node does not, so the
  10 mV of supply ripple moves that current by about a quarter, and the halves' mismatch turns part of it into
  differential current at the fold nodes. At tt and ff_hot, where the margin is 263 mV and 419 mV, psrr reads
  66.9 dB and 54.5 dB at worst.
- Tried: the replica's drop resistor at 160 squares in place of 224, for about 40 mV more margin. The second
  stable state then came back at tt and ff_hot (bench stuck_dc: the channel pushes the held outputs up by
  4.3 uA and 8.7 uA), so the change was not kept.
- Open: the row stands in signoff/pending. A vovf that follows the tail's own room without following the
  supply at 217 Hz, or a drop that does not follow the resistor corner, would give both margins.

Model at ss_cold after the overflow device
------------------------------------------

- Failed: bench model at ss_cold stopped twice. First, the OTA block run's output ties carried 17.6 uA in the
  plain folded cascode run; then the channel's own .noise fell back on a transient operating point, which the
  model refuses.
- Cause: k was taken against the pair's current alone, while the overflow half also feeds the fold node
  (4.65 uA of tail at ss_cold), so the plain run's scaled loads did not match the current that reached them.
  The fall-back comes from the rebuilt supervisor, whose operating point from the channel's first guess does
  not converge at ss_cold.
- Fix: k is now taken against the pair's and the overflow half's current together, and the overflow devices
  count with the pair in the noise groups. The fall-back is open: rows model_noise and its planted fault stand
  in signoff/pending at ss_cold.

CI over its time on two cores
-----------------------------

- Failed: `bash .ci/run` on a clean clone of commit 8406475 used 17277 s of user CPU time (2789 s on 8 cores).
  Pinned to two cores (`taskset -c 0,1`, clean clone of commit 0d208c6, same circuit and benches) it took
  5867 s, 98 minutes against 75.
- Cause: the four event benches step by at most 50 ns over 3 ms to 6 ms of SAR-clocked record, about 150 CPU
  seconds a simulated ms, at three corners; with the new rows they are about 60% of the time.
- Tried: a 100 ns step on the event benches (signoff sim of copies at ss_cold). clip moved from 4.70 mV to
  5.10 mV of offset and from 0.0132% to 0.0151% of THD, pressure from 0.0366% to 0.0337%, and the supply step
  restarted the channel with the then overflow alarm, so the cut was not kept. main (7 ms to 2.5 ms) and startup
  (2 ms to 0.5 ms) were cut and checked against their figures.
- Open: the two-core time is not met.
