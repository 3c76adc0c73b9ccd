# watsd2

watsd2 is one channel of a fully differential, second-order, one-bit switched-capacitor
delta-sigma modulator of the Boser-Wooley kind, built in IHP SG13G2 at 1.2 V for the
baseband of a portable NMR receiver. It samples at 5.12 MHz and digitises a 20 kHz band
at an OSR of 128. Full scale is 0.5 V differential peak, set by the reference
(VREFP − VREFN). Each integrator is a delaying integrator with a gain of 0.5
(Cs/Ci = 1/2 in cap_cmim), which gives the signal transfer function
0.25z⁻²/(1 − 1.5z⁻¹ + 0.75z⁻²) and the noise transfer function
(1 − z⁻¹)²/(1 − 1.5z⁻¹ + 0.75z⁻²), and keeps both integrators inside the headroom of
the 1.2 V supply.

```
 VINP/VINN ──►[ int1: Cs1 1 pF, Ci1 2 pF, ota1 ]──v1──►[ int2: Cs2 0.25 pF, Ci2 0.5 pF, ota2 ]──v2──►[ comparator ]──► Y
 VREFP/VREFN ──► DAC switches of int1 and int2, selected by Y in phase 2 ◄────────────────────────────────┘
 CLK, RST ──►[ clkgen ]── φ1 φ1d φ2, DAC selects, comparator clock        [ bias ]── OTA currents, VCMO = VDD/2, VCMI = VDD/4
```

## Results

The figures below are from schematic simulations (no layout is drawn yet), made by the CI
run of this design (`.ci/run` on a clean clone with an empty HOME, 2026-12-20). Each row is
judged at the tt, ss and ff corners, and where the table says 12 conditions at 1.08 and
1.32 V and at 0 and 85 °C at each of them. The design is not signed off: the rows marked
missed or not built stand in `signoff/pending`.

| Row | Limit | Measured (schematic) | Status |
|---|---|---|---|
| ota1 open-loop gain, phase-2 network, 10 Hz | ≥ 48 dB | 59.2 to 66.2 dB at 12 conditions | met |
| ota1 loop phase margin, phase 2 | ≥ 60° | 82.0 to 89.5° at 12 | met |
| ota1 common-mode loop phase margin | ≥ 45° | 74.2 to 76.5° at 12 | met |
| ota2 loop phase margin, phase 2 | ≥ 60° | 91.2 to 93.2° at 12 | met |
| ota2 common-mode loop phase margin | ≥ 45° | 90.4 to 91.7° at 12 | met |
| int1 settling to 0.1% of a full DAC step | ≤ 80 ns | 10.7 to 22.4 ns at 12 (worst ss 1.08 V 0 °C) | met |
| in-band input-referred noise, estimate from .noise plus kT/C | ≤ 25 µVrms | 30.2 to 37.1 µVrms at 12 | missed, ota1 flicker |
| bias reference current after a 1 ms supply ramp | 5 to 20 µA | 7.62 to 14.87 µA at 12 | met |
| bitstream mean at +0.25 FS, 256 cycles | 0.22 to 0.28 | 0.242 (tt), 0.250 (ss), 0.242 (ff) | met |
| bitstream mean under mismatch, 4 samples at tt | 0.22 to 0.28 | 0.250 in each sample (mean of v1 116.4 to 127.3 mV) | met |
| sine gain at −6 dBFS, 20 kHz, tt | ±0.5 dB | −0.18 dB | met |
| supply power at tt | ≤ 0.85 mW | 0.725 mW | met |
| comparator offset, 8 samples at tt (not binding) | none | sigma 4.26 mV, −8.07 to 5.13 mV | reported |
| SNDR, swing agreement, decimator rows | | not built | the model and sinc3_decim come later |

The project adds rows of its own for the clock generator and the booster loops:

| Row | Limit | Measured (schematic) | Status |
|---|---|---|---|
| fastest 10–90% edge of a switch-gate phase | ≥ 1.0 ns | 1.09 to 1.80 ns at 12 | met |
| time between one phase leaving conduction and the other entering it, 0.25 V from the rail | ≥ 0.5 ns | 0.87 to 2.68 ns at 12 | met |
| non-overlap gap at mid-swing | 1.5 to 5 ns | 1.80 to 4.25 ns at 12 | met |
| clock generator supply current | ≤ 40 µA | 4.8 to 7.3 µA at 12 | met |
| ota1 NMOS- and PMOS-cascode booster loop margins | ≥ 45° | 63.2 to 65.5° and 83.6 to 98.2° at 12 | met |
| ota2 NMOS-cascode booster loop margin | ≥ 45° | 61.3 to 64.9° at 12 | met |
| ota1 cascode gates back within 5 mV after a full DAC step | ≤ 80 ns | 8.4 to 25.4 ns at 12 | met |
| fastest phase edge at fs, 1.32 V, 0 °C (`signoff/clkgen_crossed.toml`) | ≥ 1.0 ns | 1.16 ns | met |
| phase overlap margin and smallest gap at fs, 1.32 V, 0 °C | ≥ 0.5 ns, ≥ 1.5 ns | 1.08 ns, 2.05 ns | met |

The booster loops have 9.2 to 25.6 dB of loop gain at 100 kHz in ota1. The clock generator
rows come from `signoff sim` runs of the clkgen bench on the custom-gate clock generator
(schematic), not yet from a CI run. That bench also prints the time by which P2 opens
before the DAC selects (1.53 to 2.99 ns at the 12 conditions) and the time from the last
change of Y to the selects rising (4.49 to 8.81 ns).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for every block |
| VINP, VINN | analog in | common mode 0.6 V ± 50 mV | differential input, full scale ±0.5 V differential, source up to 1 kΩ per side |
| VREFP, VREFN | analog in | 0.85 V and 0.35 V | reference, 50 Ω source; VREFP − VREFN sets full scale |
| CLK | digital in | CMOS | 5.12 MHz, duty cycle 48 to 52%, 1 ns edges |
| RST | digital in | CMOS, active high | clears both integrators and the comparator's latch |
| Y | digital out | CMOS | bitstream, valid from 5 ns after CLK falls until the next fall |

While CLK is high (phase 1) Cs1 samples the input and Cs2 samples v1. When CLK falls the
comparator resolves v2 and its latch holds Y for one period. While CLK is low (phase 2)
the input plates of Cs1 and Cs2 are switched to VREFP or VREFN as Y selects, and both
integrators integrate. A Y of 1 means v2 was positive and subtracts VREFP − VREFN.

## Use

You need these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges each figure against the locked limits |
| ngspice 45 | every simulation, with the kit's OSDI models (PSP 103, r3_cmc) |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and the sg13g2_stdcell SPICE netlists |
| GNU make, Python 3 | the commands below, and NumPy, pytest and pytest-xdist from `requirements.txt` |

On a fresh machine:

    make sim     # the whole modulator at tt (mod_dc and mod_sine), printing their figures
    make test    # the unit tests, then signoff run on every configuration in signoff/

`make bench BENCH=ota1_ac CORNER=ss` runs one bench at one corner while you design.
`make census` runs the stall census of the whole-modulator transient, outside CI: full-length
runs of mod_dc from DC inputs 0.1250 V upward in 0.1 mV steps and of mod_sine from amplitudes
0.2500 V upward in 0.1 mV steps, four of each at tt unless you give `CORNER=tt,ss,ff`,
`RUNS=2` or `JOBS=3`, one run folder per run under build/census. It prints the runs that
went through, the clock cycle and edge of each stop, the failed starts, and the CPU time
and Newton iterations per clock that ngspice's `rusage` reports.
`make crossed` runs each block's shortest bench (bias_startup, clkgen, comparator, ota1_ac,
ota2_ac, int1_settle) outside CI at the crossed corners of `benches/crossed.toml`: slow
transistors with fast passives, fast transistors with slow passives, and the kit's sf and
fs corners, each at 1.08 V and 85 °C and at 1.32 V and 0 °C. The one crossing that failed,
fs at 1.32 V and 0 °C, is kept in CI as the clock generator rows of
`signoff/clkgen_crossed.toml`, which the custom-gate clock generator meets.
`signoff run` ends with a verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list in `signoff/pending`, which `.ci/run` prints, so
the design is not signed off while that list holds a row. `.ci/run` installs what it
uses into `build/venv`, runs `make test`, prints the wall and CPU time it took, and fails
on SIGNOFF FAIL or ERROR.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block (bias, clkgen, ota1, ota2, comparator) and the wiring of int1, int2 and the modulator (sdm2) |
| benches/ | ngspice decks, one per bench of the sign-off configuration, their shared rigs, and the crossed-corner configuration of make crossed |
| scripts/ | measurements made outside ngspice (bitstream mean and sine fit, settling and booster recovery, noise folding, clock phase edges, gaps and overlap) and the stall census |
| tests/ | tests of those measurements, and their input cases |
| signoff/ | the sign-off configurations (the modulator and the clock generator at its crossed corner), the locked limits and the pending list |
| doc/ | the design review and the design notes |

## Simulation cost

The whole-modulator transient costs about 1,630 Newton iterations per clock at tt: a full
mod_dc run of 299 cycles took 487,073 iterations over 138,965 accepted and 12,961 rejected
time points, and 1,726 CPU-s while other runs shared the machine (schematic,
ngspice 45 with KLU, reltol 1e-3 and a 2 ns step limit, `signoff sim` of the census at tt).
That is about four times the 1 CPU-s per clock of the plan. About 300 PSP transistors are
evaluated at every time point, and most points fall after the CLK edges, where the events
of the clock generator and the comparator and the breakpoint comb of the decks force short
steps. Without the comb the same design took about 1,340 iterations per clock, but a step
across a gate edge could stop the transient. Looser step control (trtol 20, reltol 2e-3,
a 5 ns step limit, a charge tolerance of 1e-13) let the transient stop with 'timestep too
small', and the trapezoidal method rang from step to step; see the design notes.

The planted swap of phase 1 and phase 2 at int1 (`tests/faults/swapped_phase.patch`) reruns
int1_settle at the 12 conditions in a patched copy, where every run refuses the step (-0.1 mV
against +500 mV); those 12 runs took 836 s on one core.

With the breakpoint comb of the whole-modulator decks, mod_dc at tt takes 1,338 Newton
iterations per clock over 64 clock periods with the custom-gate clock generator, against
1,605 with the kit-cell one (schematic, ngspice rusage). Ideal phase sources in place of
the clock generator take 1,262 in the same decks, so most of the remaining cost is the
comb's short steps and the rest of the modulator; see the design notes.

The block rigs (ota1_ac, ota2_ac, int1_settle and int1_noise) start at the integrator's
operating point. ota1_ac, ota2_ac and int1_noise run 2 clock cycles before the held phase 2,
and int1_settle measures the phase 2 of its fourth cycle. Their 48 runs took about 2,520
CPU-s in the CI run below, against 9,700 with the earlier 32-cycle lead-in (each the sum
of the run times of single-threaded ngspice processes).
`.ci/run` prints its own CPU total beside the wall time. On a clean clone of this design,
with an empty HOME, it printed 1,789 s of wall time for `make test` on 8 cores and
13,396 CPU-s (223 CPU-minutes) for the whole CI run, with the verdict SIGNOFF OPEN for both
configurations and the figures of the tables above. The eight whole-modulator runs (2,368
clocks) took about 10,160 of those CPU-s, 1,270 each while eight runs shared the eight
cores. The same decks took 10,260 and 11,290 CPU-s in the two CI runs before, so run times
on this machine vary by about 10% from run to run, as much as the held rigs gained (1,780
CPU-s for ota1_ac, ota2_ac and int1_noise, against 1,950 with 4 cycles). CI is over the aim
of about 200 CPU-minutes, and on a machine with only 2 cores it would take close to its
120-minute limit.
