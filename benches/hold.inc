* Settle, then hold an integrator in phase 2
* The clocked transient settles the summing and CMFB nodes, which only capacitors,
* gates and open switches touch in phase 2. Their holds are 1 Tohm in the transient.
* For .op, .ac and .noise the holds are lowered to 300 kohm: gate leakage (tens of
* pA, up to 0.5 nA at ff and 85 C) would move a node held through 1 Tohm by volts,
* and the .op of the rig only converges through its transient fallback, which a weak
* hold does not survive. 300 kohm adds under 0.2 deg of phase at the differential
* crossover and about 1 deg at the common-mode one, and shunts the summing nodes
* below about 200 kHz, so the in-band flicker noise is taken from the OTA's
* input-referred noise instead.
* The CMFB loop has no DC path, so its held node sets the output common mode with
* the open-loop common-mode gain (thousands). The hold is trimmed by one Newton step
* on a fine source toward the transient's output common mode, and the deck stops
* without figures if the held summing nodes are more than 2 mV, or the output
* common mode more than 20 mV, from their settled values.

.control
save v(sump) v(sumn) v(cms) v(outp) v(outn) v(vcmo) v(otainp) v(otainn) v(cmc) i(vinjp) i(vinjn) i(vinjc)
let tend = (nclk + 2)*tclk
tran 0.5n $&tend 0 2n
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

* hold at the settled values
alter vhsp dc = $&vsp
alter vhsn dc = $&vsn
alter vhcm dc = $&vcm
alter vhcmfine dc = 0
alter rhsp = 300k
alter rhsn = 300k
alter rhcm = 300k

* one Newton step on the CMFB hold, its slope from a 1 Hz analysis
* The fallback transient of .op runs 100 us so that it reaches the held DC point.
optran 1 1 1 100n 100u 0
op
let miss0 = (v(outp) + v(outn))/2 - ($targetcm)
set miss0 = "$&miss0"
alter @vhcmfine[acmag] = 1
ac lin 1 1 1
let slope = real((v(outp) + v(outn))/2)
let fine = -($miss0)/slope
set fine = "$&fine"
alter @vhcmfine[acmag] = 0
alter vhcmfine dc = $fine
op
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
