known answer: drain current noise of one weak-inversion input device
.param w=500 l=1 nf=20                         $ input device as drawn in the ota
.param itail=50u vgate=0.35 vdrain=0.5

* STIMULUS
* The 1 F capacitor holds the source at ac ground while the ideal sink fixes the dc current.
itail 0 s {itail}
csource s 0 1
vgate g 0 {vgate} ac 1
vdrain d 0 {vdrain}
hsense sense 0 vdrain 1                       $ 1 V per A of drain current
btemp celsius 0 v=temper

xm d g s s sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
+ nrd={0.29/w} nrs={0.29/w}

.control
* The design current comes first. 2 uA puts the same device deep in weak inversion,
* where 2qI is the exact answer. The kit's holistic thermal noise model (tnoimod 1)
* runs first, then the charge-based one (tnoimod 0) for comparison.
foreach model 1 0
foreach current 50e-6 2e-6
  alterparam itail = $current
  reset
  if $model = 0
    altermod m.xm.msky130_fd_pr__pfet_01v8 tnoimod=0
  end
  echo
  echo "tnoimod $model, itail $current"

  * OPERATING POINT
  op
  let q = 1.602176634e-19
  let kt = 1.380649e-23 * (v(celsius) + 273.15)
  let id = abs(i(vdrain))
  let gm = @m.xm.msky130_fd_pr__pfet_01v8[gm]
  let n = 1 + @m.xm.msky130_fd_pr__pfet_01v8[gmbs] / gm
  let n_slope = id / gm * q / kt              $ equals n only in ideal weak inversion
  let vgs_minus_vth = @m.xm.msky130_fd_pr__pfet_01v8[vgs] - @m.xm.msky130_fd_pr__pfet_01v8[vth]
  print id gm n n_slope vgs_minus_vth

  * KNOWN ANSWERS
  let shot = 2 * q * id
  let thermal_strong = 8 / 3 * kt * gm
  let thermal_weak = 2 * kt * n * gm
  set shot = "$&shot"
  set thermal_strong = "$&thermal_strong"
  set thermal_weak = "$&thermal_weak"

  * NOISE
  noise v(sense) vgate dec 10 1 100meg 1
  setplot previous                          $ spectra, not the integrated totals
  let sid = onoise_spectrum^2
  let flicker = onoise.m.xm.msky130_fd_pr__pfet_01v8.1overf^2
  let channel = onoise.m.xm.msky130_fd_pr__pfet_01v8.id^2
  let k = 0
  while flicker[k] > channel[k]
    let k = k + 1
  end
  let f_corner = frequency[k]
  let k = length(frequency) - 11            $ 10 MHz, a decade below the top of the sweep
  let f_white = frequency[k]
  let sid_white = sid[k]
  let flicker_share = flicker[k] / sid[k]

  * COMPARISON
  let shot = $shot
  let thermal_strong = $thermal_strong
  let thermal_weak = $thermal_weak
  let ratio_shot_db = 10 * log10(sid_white / shot)
  let ratio_strong_db = 10 * log10(sid_white / thermal_strong)
  let ratio_weak_db = 10 * log10(sid_white / thermal_weak)
  print f_white sid_white flicker_share f_corner
  print shot thermal_strong thermal_weak
  print ratio_shot_db ratio_strong_db ratio_weak_db
end
end
.endc
.end
