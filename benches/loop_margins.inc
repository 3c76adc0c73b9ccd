* Loop margins of an integrator held in phase 2 by hold.inc
* Each loop is broken at its pin pair and measured twice, by voltage and by current
* injection, and the two are combined (Middlebrook), because the CMFB sense and
* control nodes have impedances of the same order.

.control
set modes = ( phase_margin_deg cm_phase_margin_deg phase1_margin_deg reset_margin_deg )
set mode = 0
foreach figure $modes
  alter vforce dc = 0
  alter vrst dc = 0
  if $mode = 2
    alter vforce dc = $&vdd
  end
  if $mode = 3
    alter vrst dc = $&vdd
  end

  * voltage injection
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @vinjc[acmag] = 0
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @iinjc[acmag] = 0
  if $mode = 1
    alter @vinjc[acmag] = 1
  else
    alter @vinjp[acmag] = 0.5
    alter @vinjn[acmag] = 0.5
  end
  ac dec 20 1 10g
  if $mode = 1
    let tv = -v(cms)/v(cmc)
  else
    let tv = -(v(sump) - v(sumn))/(v(otainp) - v(otainn))
    let aol = db((v(outp) - v(outn))/(v(otainp) - v(otainn)))
  end
  set vplot = $curplot

  * current injection on the driving side of the break
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @vinjc[acmag] = 0
  if $mode = 1
    alter @iinjc[acmag] = 1
  else
    alter @iinjp[acmag] = 0.5
    alter @iinjn[acmag] = 0.5
  end
  ac dec 20 1 10g
  if $mode = 1
    let forward = -i(vinjc)
    let injected = 1
  else
    let forward = -i(vinjp) + i(vinjn)
    let injected = 1
  end
  let ti = (injected - forward)/forward
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)

  let loopmag = mag(loop)
  let loopphase = 180/pi*cph(loop)
  * the holds shunt the loop at low frequency, so its gain and sign are read at 3 MHz
  let loopreal = real(loop)
  let mid = -1
  let midreal = 0
  let ugf = -1
  let phase = 1e9
  meas ac mid find loopmag at=3e6
  meas ac midreal find loopreal at=3e6
  meas ac ugf when loopmag=1 fall=last
  meas ac phase find loopphase at=$&ugf
  let good = 0
  if mid < 3 | ugf < 3e6 | phase > 1e8
    echo "$figure: no unity-gain crossing above 3 MHz"
  else
    if midreal < 0
      echo "$figure: positive feedback at low frequency"
    else
      let good = 1
      let margin = 180 + phase
      let ugfm = ugf/1e6
      echo "$figure = $&margin"
      echo "unity-gain frequency for $figure: $&ugfm MHz"
    end
  end

  * open-loop gain only where the phase-2 loop is a negative-feedback loop
  if $mode = 0 & good = 1
    let aol = {$vplot}.aol
    let gain = -999
    meas ac gain find aol at=10
    if gain > -999
      echo "dc_gain_db = $&gain"
    end
  end
  let next = $mode + 1
  set mode = "$&next"
end
.endc
