* Booster loop margins of an integrator held in phase 2 by hold.inc
* Each booster loop is broken between the booster output and the cascode gate it
* drives, measured by voltage and by current injection, and the two are combined
* (Middlebrook) as for the main loops. The rig's pboosters parameter says whether
* the OTA has boosters on its PMOS cascodes.

.control
save v(boostnp) v(gatenp) v(boostnn) v(gatenn) i(vinjnp) i(vinjnn)
if pboosters = 1
  save v(boostpp) v(gatepp) v(boostpn) v(gatepn) i(vinjpp) i(vinjpn)
  set loops = ( np nn pp pn )
else
  set loops = ( np nn )
end

* back to the held phase 2, main loops closed
alter vforce dc = 0
alter vrst dc = 0
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjc[acmag] = 0
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjc[acmag] = 0

* check that the held point is the one the main loops were measured at
op
let misssp = 1e3*abs(v(sump) - ($targetsp))
let misssn = 1e3*abs(v(sumn) - ($targetsn))
let misscm = 1e3*((v(outp) + v(outn))/2 - ($targetcm))
echo "booster loops: summing nodes off by $&misssp and $&misssn mV, output common mode by $&misscm mV"
set held = 1
if misssp > 2 | misssn > 2 | abs(misscm) > 20
  echo "held operating point lost, no booster figures"
  set held = 0
end

* worst figures so far, kept in variables because each analysis opens a new plot
set nmargin = 1e9
set pmargin = 1e9
set ngain = 1e9
set pgain = 1e9
set nfail = 0
set pfail = 0
set count = 0

foreach loop $loops
  let next = $count + 1
  set count = "$&next"
  if $held = 1
    * voltage injection at the cascode gate
    alter @vinj{$loop}[acmag] = 1
    alter @iinj{$loop}[acmag] = 0
    ac dec 20 1 10g
    let tv = -v(boost$loop)/v(gate$loop)
    set vplot = $curplot

    * current injection into the booster output
    alter @vinj{$loop}[acmag] = 0
    alter @iinj{$loop}[acmag] = 1
    ac dec 20 1 10g
    alter @iinj{$loop}[acmag] = 0
    let forward = -i(vinj$loop)
    let ti = (1 - forward)/forward
    let tv = {$vplot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)

    let loopmag = mag(loop)
    let loopdb = db(loop)
    let loopphase = 180/pi*cph(loop)
    let loopreal = real(loop)
    let low = -999
    let lowreal = 0
    let ugf = -1
    let phase = 1e9
    * The held outputs are high-impedance nodes below about 10 kHz, where the cascode gate
    * moves the output instead of the folding node and the loop gain falls away. The gain
    * is read at 100 kHz, on the plateau below the booster's own pole.
    meas ac low find loopdb at=1e5
    meas ac lowreal find loopreal at=1e5
    meas ac ugf when loopmag=1 fall=last
    meas ac phase find loopphase at=$&ugf
    let margin = 1e9
    if low > -999 & lowreal > 0 & ugf > 0 & phase < 1e8
      let margin = 180 + phase
      let ugfm = ugf/1e6
      echo "booster loop $loop: $&low dB at 100 kHz, $&margin deg at $&ugfm MHz"
    else
      echo "booster loop $loop: no negative-feedback loop with a unity-gain crossing"
    end

    * worst of the two sides, NMOS-cascode loops first
    if $count < 3
      if margin > 1e8
        set nfail = 1
      else
        if margin < $nmargin
          set nmargin = "$&margin"
        end
        if low < $ngain
          set ngain = "$&low"
        end
      end
    else
      if margin > 1e8
        set pfail = 1
      else
        if margin < $pmargin
          set pmargin = "$&margin"
        end
        if low < $pgain
          set pgain = "$&low"
        end
      end
    end
  else
    set nfail = 1
    set pfail = 1
  end
end

if $nfail = 0
  echo "nboost_margin_deg = $nmargin"
  echo "nboost_gain_db = $ngain"
end
if pboosters = 1
  if $pfail = 0
    echo "pboost_margin_deg = $pmargin"
    echo "pboost_gain_db = $pgain"
  end
end
.endc
