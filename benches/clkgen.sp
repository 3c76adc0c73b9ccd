clock generator edges, non-overlap and supply current
.param vdd=1.2
.param tclk=195.3125n
.param tdelay=48.828125n
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tdelay={tdelay}

* Feed the bench and the clock generator from separate supplies
vdd vdd 0 {vdd}
vgen vgen 0 {vdd}
vrst rst 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* Drive the clock through 50 ohm, starting low
vclk clksrc 0 pulse(0 {vdd} {tdelay} 1n 1n {tclk/2-1n} {tclk})
rclk clksrc clk 50

* Hold the switch terminals at their usual levels
vcmi vcmi 0 {vdd/4}
vcm vcm 0 {vdd/2}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35

* Alternate the comparator input every two cycles
* Y then reads 1, 1, 0, 0, so each DAC select runs once after itself and once
* after the other. The input steps in the middle of phase 2.
vinp inp 0 pulse({vdd/2-10m} {vdd/2+10m} {tdelay-tclk/4} 1n 1n {2*tclk-1n} {4*tclk})
vinn inn 0 pulse({vdd/2+10m} {vdd/2-10m} {tdelay-tclk/4} 1n 1n {2*tclk-1n} {4*tclk})

xclk vgen 0 clk rst y p1 p1b p1d p1db p2 p2b dp dpb dn dnb ckc rsti clkgen
xcmp vdd 0 inp inn ckc rsti y yb comparator

* Load P1 with the OTA-side switches of int1 and int2 and the CMFB switches of both OTAs
xg_p1a vcmi p1 vcmi 0 sg13_lv_nmos w=4u l=0.13u m=2
xg_p1b vcmi p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u m=2
xg_p1c vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.3u m=8
xg_p1bar vcm p1b vcm vdd sg13_lv_pmos w=1u l=0.3u m=8

* Load P1D with the input switches of int1 and int2
xg_p1da vcm p1d vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2 m=2
xg_p1db vcm p1d vcm 0 sg13_lv_nmos w=2u l=0.3u m=2
xg_p1dbara vcm p1db vcm vdd sg13_lv_pmos w=16u l=0.3u ng=4 m=2
xg_p1dbarb vcm p1db vcm vdd sg13_lv_pmos w=4u l=0.3u m=2

* Load P2 as P1, with the larger integrating switches
xg_p2a vcmi p2 vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=2
xg_p2b vcmi p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u m=2
xg_p2c vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.3u m=8
xg_p2bar vcm p2b vcm vdd sg13_lv_pmos w=1u l=0.3u m=8

* Load the DAC selects with the reference switches of int1 and int2
xg_dpa vrefp dp vrefp 0 sg13_lv_nmos w=12u l=0.3u ng=4
xg_dpb vrefn dp vrefn 0 sg13_lv_nmos w=12u l=0.3u ng=4
xg_dpc vrefp dp vrefp 0 sg13_lv_nmos w=3u l=0.3u
xg_dpd vrefn dp vrefn 0 sg13_lv_nmos w=3u l=0.3u
xg_dpbara vrefp dpb vrefp vdd sg13_lv_pmos w=24u l=0.3u ng=6
xg_dpbarb vrefn dpb vrefn vdd sg13_lv_pmos w=24u l=0.3u ng=6
xg_dpbarc vrefp dpb vrefp vdd sg13_lv_pmos w=6u l=0.3u ng=2
xg_dpbard vrefn dpb vrefn vdd sg13_lv_pmos w=6u l=0.3u ng=2
xg_dna vrefn dn vrefn 0 sg13_lv_nmos w=12u l=0.3u ng=4
xg_dnb vrefp dn vrefp 0 sg13_lv_nmos w=12u l=0.3u ng=4
xg_dnc vrefn dn vrefn 0 sg13_lv_nmos w=3u l=0.3u
xg_dnd vrefp dn vrefp 0 sg13_lv_nmos w=3u l=0.3u
xg_dnbara vrefn dnb vrefn vdd sg13_lv_pmos w=24u l=0.3u ng=6
xg_dnbarb vrefp dnb vrefp vdd sg13_lv_pmos w=24u l=0.3u ng=6
xg_dnbarc vrefn dnb vrefn vdd sg13_lv_pmos w=6u l=0.3u ng=2
xg_dnbard vrefp dnb vrefp vdd sg13_lv_pmos w=6u l=0.3u ng=2

* Load the reset line with the reset switches
xg_rsta vcm rsti vcm 0 sg13_lv_nmos w=2u l=0.13u m=2
xg_rstb vcm rsti vcm 0 sg13_lv_nmos w=1u l=0.13u m=2

* Add the wire loads of the modulator
cw_clk clk 0 20f
cw_rst rst 0 20f
cw_p1 p1 0 20f
cw_p1b p1b 0 20f
cw_p1d p1d 0 20f
cw_p1db p1db 0 20f
cw_p2 p2 0 20f
cw_p2b p2b 0 20f
cw_dp dp 0 20f
cw_dpb dpb 0 20f
cw_dn dn 0 20f
cw_dnb dnb 0 20f
cw_ckc ckc 0 20f
cw_rsti rsti 0 20f
cw_y y 0 5f

* Shunt every node as the whole-modulator decks do
* Without the shunt the operating point of the clock logic fails gmin stepping
* and depends on source stepping, which failed at ss for some driver sizes.
.options rshunt=1e12

.include benches/clock_start.inc

* Hold reltol at 1e-4, where the clock generator was sized and its edges judged
.options reltol=1e-4

.save v(clk) v(y) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(dp) v(dpb) v(dn) v(dnb) i(vgen)
* A 2 ns step limit, as in the modulator decks: reltol 1e-4 sets the steps on the edges,
* and against a 0.5 ns limit no edge, gap or margin moved by more than 4 ps at ss.
.tran 0.1n {tdelay+6*tclk} 0 2n

.control
run

* Set the levels
* An NMOS switch gate conducts above 0.25 V, a PMOS one below VDD - 0.25 V.
let supply = vdd
let low = 0.25
let high = supply - 0.25
let half = supply/2
let ten = 0.1*supply
let ninety = 0.9*supply

* Set the markers that a failed measure would leave in place
let edge_min = 1
let edge_max = 0
let margin_min = 1
let gap_min = 1
let gap_max = -1
let lead_min = 1
let dac_delay_min = 1
let dac_lead_min = 1
let phase2_min = 1
let dac_min = 1
let p2_rise = -1
let sel_rise = -1
let moved_dp = 0
let moved_dn = 0
let missing = 0
let windows = 0

* Measure four cycles after the first
* Window 1 follows the fall of CLK, where phase 1 leaves and phase 2 enters.
* Window 2 follows the rise, where phase 2 leaves and phase 1 enters.
foreach cycle 1 2 3 4
  foreach window 2 1
    if $window = 1
      let start = tdelay + $cycle*tclk + tclk/2
    else
      let start = tdelay + $cycle*tclk
    end
    let stop = start + 40n
    let leave_low = 0
    let leave_mid = 0
    let enter_low = 1
    let enter_mid = 1
    let selects = 0
    let mid_p1 = -1
    let mid_p1d = -1
    let mid_p2 = -1
    let mid_sel = -1

    * Go through the lines in groups of one phase and one device type
    foreach group 1 2 3 4
      if $group = 1
        set lines = ( p1 p1d )
      end
      if $group = 2
        set lines = ( p1b p1db )
      end
      if $group = 3
        set lines = ( p2 dp dn )
      end
      if $group = 4
        set lines = ( p2b dpb dnb )
      end
      let phase = 1 + floor(($group - 1)/2)
      let nmos = 1 - ($group - 1) + 2*floor(($group - 1)/2)
      let leaving = 0
      if phase = $window
        let leaving = 1
      end
      if nmos = leaving
        set direction = fall
      else
        set direction = rise
      end
      if nmos = 1
        let level = low
      else
        let level = high
      end
      let first = 1
      foreach line $lines
        let t_level = -1
        let t_mid = -1
        let t_ten = -1
        let t_ninety = -1
        let top = 0
        let bottom = supply
        meas tran top max v($line) from=$&start to=$&stop > /dev/null
        meas tran bottom min v($line) from=$&start to=$&stop > /dev/null
        if top > ninety & bottom < ten
          meas tran t_level when v($line)=$&level $direction=1 from=$&start to=$&stop > /dev/null
          meas tran t_mid when v($line)=$&half $direction=1 from=$&start to=$&stop > /dev/null
          meas tran t_ten when v($line)=$&ten $direction=1 from=$&start to=$&stop > /dev/null
          meas tran t_ninety when v($line)=$&ninety $direction=1 from=$&start to=$&stop > /dev/null
        end
        let ran = (t_level gt 0) & (t_mid gt 0) & (t_ten gt 0) & (t_ninety gt 0)
        if ran = 0
          * Only the select that Y did not choose may stay still
          if phase = 1 | first = 1
            let missing = missing + 1
          end
        else
          if phase = 2 & first = 0
            let selects = selects + 1
            if nmos = 1
              let mid_sel = t_mid
              let moved_$line = moved_$line + 1
            end
          end
          let edge = abs(t_ninety - t_ten)
          if edge < edge_min
            let edge_min = edge
          end
          if edge > edge_max
            let edge_max = edge
          end
          if leaving = 1
            if t_level > leave_low
              let leave_low = t_level
            end
            if t_mid > leave_mid
              let leave_mid = t_mid
            end
          else
            if t_level < enter_low
              let enter_low = t_level
            end
            if t_mid < enter_mid
              let enter_mid = t_mid
            end
          end
          let mid_$line = t_mid
        end
        let first = 0
      end
    end

    * Check that exactly one select and its complement moved
    if selects = 2
      let windows = windows + 1
    else
      let missing = missing + 1
    end

    * Keep the smallest margin and the extreme gaps
    let margin = enter_low - leave_low
    let gap = enter_mid - leave_mid
    if margin < margin_min
      let margin_min = margin
    end
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end

    * Keep the order inside each phase and the length of phase 2
    if $window = 1
      let lead = mid_p1d - mid_p1
      let dac_delay = mid_sel - mid_p1
      if lead < lead_min
        let lead_min = lead
      end
      if dac_delay < dac_delay_min
        let dac_delay_min = dac_delay
      end
      let p2_rise = mid_p2
      let sel_rise = mid_sel
    else
      let dac_lead = mid_p2 - mid_sel
      if dac_lead < dac_lead_min
        let dac_lead_min = dac_lead
      end
      if p2_rise > 0
        let phase2 = mid_p2 - p2_rise
        let dac = mid_sel - sel_rise
        if phase2 < phase2_min
          let phase2_min = phase2
        end
        if dac < dac_min
          let dac_min = dac
        end
      end
    end
  end
end

* Average the supply current over the same four cycles
let first_cycle = tdelay + tclk
let last_cycle = tdelay + 5*tclk
let i_gen = 1
meas tran i_gen avg i(vgen) from=$&first_cycle to=$&last_cycle > /dev/null

* Print the figures that every measure behind them gave
if missing = 0 & windows = 8 & moved_dp > 0 & moved_dn > 0
  let edge_min_ns = edge_min*1e9
  let overlap_margin_ns = margin_min*1e9
  let gap_ns = gap_min*1e9
  let gap_max_ns = gap_max*1e9
  let p1d_lead_ns = lead_min*1e9
  let dac_delay_ns = dac_delay_min*1e9
  let dac_lead_ns = dac_lead_min*1e9
  let edge_max_ns = edge_max*1e9
  echo "edge_min_ns = $&edge_min_ns"
  echo "edge_max_ns = $&edge_max_ns"
  echo "overlap_margin_ns = $&overlap_margin_ns"
  echo "gap_ns = $&gap_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "p1d_lead_ns = $&p1d_lead_ns"
  echo "dac_delay_ns = $&dac_delay_ns"
  echo "dac_lead_ns = $&dac_lead_ns"
  let phase2_ns = phase2_min*1e9
  let dac_ns = dac_min*1e9
  echo "phase2_ns = $&phase2_ns"
  echo "dac_ns = $&dac_ns"
else
  echo "no timing figures: a phase line or select did not switch as expected"
end
if i_gen < 0
  let clkgen_ua = -i_gen*1e6
  echo "clkgen_ua = $&clkgen_ua"
else
  echo "no supply current figure"
end
.endc

.end
