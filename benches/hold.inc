* Settle, then hold an integrator in phase 2
* The rig starts at its operating point (see its start elements), and the clocked
* transient of nclk cycles settles the summing and CMFB nodes, which only capacitors,
* gates and open switches touch in phase 2. Their holds are 1 Tohm in the transient.
* For .op, .ac and .noise the holds are lowered to 300 kohm: gate leakage (tens of
* pA, up to 0.5 nA at ff and 85 C) would move a node held through 1 Tohm by volts.
* 300 kohm adds under 0.2 deg of phase at the differential crossover and about 1 deg
* at the common-mode one, and shunts the summing nodes below about 200 kHz, so the
* in-band flicker noise is taken from the OTA's input-referred noise instead.
* The held .op does not converge from the simulator's own start at every corner, so
* it starts from the transient's last node voltages. ngspice takes a .nodeset only
* when it reads a deck, so the deck is read a second time with the node voltages
* written as .nodeset lines, and the second reading skips the transient. The deck
* must be the last argument of ngspice.
* The CMFB loop has no DC path, so its held node sets the output common mode with
* the open-loop common-mode gain (thousands). The hold is trimmed on a fine source
* toward the transient's output common mode, and the deck stops
* without figures if the held summing nodes are more than 2 mV, or the output
* common mode more than 20 mV, from their settled values.

.include benches/clock_breaks.inc

.tran 0.5n {(nclk + 1)*tclk} 0 2n

.control
save v(sump) v(sumn) v(cms) v(outp) v(outn) v(vcmo) v(otainp) v(otainn) v(cmc) i(vinjp) i(vinjn) i(vinjc)
if $?heldstart
  echo "second reading: the held .op starts from the transient's last node voltages"
else
  * The initial .op runs at the project's reltol of 1e-3. At 1e-4 it failed gmin and
  * source stepping at ss, 1.32 V and 0 C.
  run
  let tend = (nclk + 1)*tclk
  let tlast = time[length(time) - 1]
  if tlast < tend - 1e-9
    echo "transient stopped early, no figures"
    quit
  end

  * settled values at the end of the held phase 2
  let tread = tend - 2e-9
  let vsp = -9
  let vsn = -9
  let vcm = -9
  let vop = -9
  let von = -9
  let vco = -9
  meas tran vsp find v(sump) at=$&tread
  meas tran vsn find v(sumn) at=$&tread
  meas tran vcm find v(cms) at=$&tread
  meas tran vop find v(outp) at=$&tread
  meas tran von find v(outn) at=$&tread
  meas tran vco find v(vcmo) at=$&tread
  if vsp < -1 | vsn < -1 | vcm < -1 | vop < -1 | von < -1 | vco < -1
    echo "settled node measure failed"
    quit
  end
  let cmerr = 1e3*((vop + von)/2 - vco)
  echo "output common mode is $&cmerr mV from VCMO at the end of the transient"
  if abs(cmerr) > 20
    echo "output common mode more than 20 mV from VCMO, no figures"
    quit
  end
  let outcm = (vop + von)/2
  set targetsp = "$&vsp"
  set targetsn = "$&vsn"
  set targetcm = "$&outcm"
  set holdcm = "$&vcm"

  * node voltages at the end of the transient
  wrnodev held.ic

  * find this deck, the last argument of this ngspice process
  fopen handle /proc/self/stat
  fread stat $handle
  fclose $handle
  strstr gap "$stat" " "
  strslice pid "$stat" 0 $gap
  shell 'xargs -0 -n 1 -a /proc/$pid/cmdline | tail -n 1 > held.name'
  fopen handle held.name
  fread deck $handle length
  fclose $handle
  if $length <= 0
    echo "deck name not found, no figures"
    quit
  end

  * read the deck again with the node voltages as .nodeset lines
  shell 'echo "* $deck held in phase 2" > held.cir'
  shell 'sed -e "s/^[.]ic /.nodeset /" held.ic >> held.cir'
  shell 'tail -n +2 $deck >> held.cir'
  set heldstart
  source held.cir
  quit
end

* hold at the settled values
alter vhsp dc = $targetsp
alter vhsn dc = $targetsn
alter vhcm dc = $holdcm
alter vhcmfine dc = 0
alter vstart dc = 0
alter rhsp = 300k
alter rhsn = 300k
alter rhcm = 300k

* Newton steps on the CMFB hold, each slope from a 1 Hz analysis
* The fallback transient of .op runs 100 us so that it reaches the held DC point.
* Where the common-mode gain runs to tens of thousands (ff at 1.32 V), a step
* from a point near a rail overshoots to the other rail. Once a step has
* crossed the settled common mode, the trim halves the interval between the
* last hold values on either side instead.
optran 1 1 1 100n 100u 0
op
let miss = (v(outp) + v(outn))/2 - ($targetcm)
set miss = "$&miss"
set fine = 0
set bracket = 0
repeat 24
  let missmv = 1e3*abs($miss)
  if missmv < 1
    break
  end
  if $bracket = 0
    alter @vhcmfine[acmag] = 1
    ac lin 1 1 1
    let slope = real((v(outp) + v(outn))/2)
    let next = $fine - ($miss)/slope
    alter @vhcmfine[acmag] = 0
  else
    let next = ($above + $below)/2
  end
  set last = "$fine"
  set lastmiss = "$miss"
  set fine = "$&next"
  alter vhcmfine dc = $fine
  op
  let miss = (v(outp) + v(outn))/2 - ($targetcm)
  set miss = "$&miss"
  let missmv = 1e3*$miss
  echo "CMFB hold trimmed by $fine V, output common mode $&missmv mV from the settled one"

  * hold values on either side of the settled common mode
  if $bracket = 0
    let crossed = ($miss)*($lastmiss)
    if crossed < 0
      set bracket = 1
      if $miss > 0
        set above = "$fine"
        set below = "$last"
      else
        set above = "$last"
        set below = "$fine"
      end
    end
  else
    if $miss > 0
      set above = "$fine"
    else
      set below = "$fine"
    end
  end
end
let misscm = 1e3*((v(outp) + v(outn))/2 - ($targetcm))
let opcm = 1e3*((v(outp) + v(outn))/2 - v(vcmo))
let misssp = 1e3*abs(v(sump) - ($targetsp))
let misssn = 1e3*abs(v(sumn) - ($targetsn))
echo "held op: summing nodes off by $&misssp and $&misssn mV, output common mode by $&misscm mV"
if misssp > 2 | misssn > 2 | abs(misscm) > 20 | abs(opcm) > 20
  echo "held operating point too far from the settled one, no figures"
  quit
end
.endc
