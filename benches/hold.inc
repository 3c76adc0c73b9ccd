* Settle, then hold an integrator in phase 2
* The clocked transient settles the summing and CMFB nodes, which only capacitors,
* gates and open switches touch in phase 2. The holds are then set to the settled
* values and lowered to 300 kohm for .op, .ac and .noise. Gate leakage (tens of pA,
* up to 0.5 nA at ff and 85 C) would move a node held through 1 Tohm by volts, and
* the .op of the whole rig only converges through its transient fallback, which a
* weak hold does not survive. 300 kohm adds under 0.2 deg of phase at the
* differential crossover and about 1 deg at the common-mode one, and shunts the
* summing nodes below about 200 kHz, so the in-band flicker noise is taken from
* the OTA's input-referred noise instead.

.control
save v(sump) v(sumn) v(cms) v(outp) v(outn) v(vcmo) v(otainp) v(otainn) v(cmc) i(vinjp) i(vinjn) i(vinjc)
let tend = (nclk + 2)*tclk
tran 0.5n $&tend 0 2n
let tlast = time[length(time) - 1]
if tlast < tend - 1e-9
  echo "transient stopped early, no figures"
  quit
end
let tread = tend - 2e-9
let vsp = -9
let vsn = -9
let vcm = -9
meas tran vsp find v(sump) at=$&tread
meas tran vsn find v(sumn) at=$&tread
meas tran vcm find v(cms) at=$&tread
if vsp < -1 | vsn < -1 | vcm < -1
  echo "settled node measure failed"
  quit
end
alter vhsp dc = $&vsp
alter vhsn dc = $&vsn
alter vhcm dc = $&vcm
alter rhsp = 300k
alter rhsn = 300k
alter rhcm = 300k
set targetsp = "$&vsp"
set targetsn = "$&vsn"
set targetcm = "$&vcm"
op
let misssp = 1e3*abs(v(sump) - $targetsp)
let misssn = 1e3*abs(v(sumn) - $targetsn)
let misscm = 1e3*abs(v(cms) - $targetcm)
echo "held nodes off their settled values by $&misssp, $&misssn and $&misscm mV"
if misssp > 2 | misssn > 2 | misscm > 2
  echo "held nodes more than 2 mV from their settled values, no figures"
  quit
end
let cmerr = 1e3*((v(outp) + v(outn))/2 - v(vcmo))
echo "output common mode is $&cmerr mV from VCMO"
if abs(cmerr) > 20
  echo "output common mode more than 20 mV from VCMO, no figures"
  quit
end
.endc
