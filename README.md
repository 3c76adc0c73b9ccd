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

The figures below come from schematic simulations (no layout is drawn yet) in the
`signoff run` of 2026-12-20 that CI made on 8 cores, except the noise figure, which
comes from `signoff sim signoff/watsd2.toml int1_noise --corner tt --at temp=85 --at vdd=1.32`
on the same design after a fix to the noise deck. Each row is judged at the tt, ss and ff
corners, and where the table says so at 1.08 and 1.32 V and at 0 and 85 °C at each of them.
The design is not signed off: every row below except the bias start-up stands in
`signoff/pending`.

| Row | Limit | Measured (schematic) | Status |
|---|---|---|---|
| ota1 open-loop gain, phase-2 network, 10 Hz | ≥ 48 dB | 61.1 to 67.4 dB at 9 of 12 conditions | no value at ss 1.08 V 0 °C, ss 1.32 V 0 °C, ff 1.32 V 85 °C (held .op fails) |
| ota1 loop phase margin, phase 2 | ≥ 60° | 81.1 to 88.8° at the same 9 | as above |
| ota1 common-mode loop phase margin | ≥ 45° | 67.1 to 72.3° at the same 9 | as above |
| ota2 loop phase margin, phase 2 | ≥ 60° | 89.9 to 91.9° at 9 of 12 | no value at 3 conditions |
| ota2 common-mode loop phase margin | ≥ 45° | 89.8 to 91.7° at 9 of 12 | no value at 3 conditions |
| int1 settling to 0.1% of a full DAC step | ≤ 80 ns | 16.7 to 54.8 ns at 11 of 12 | no value at ss 1.32 V 0 °C (initial .op fails) |
| in-band input-referred noise, estimate from .noise plus kT/C | ≤ 25 µVrms | 44.0 µVrms at tt 1.32 V 85 °C | missed, ota1 flicker |
| bias reference current after a 1 ms supply ramp | 5 to 20 µA | 7.62 to 14.87 µA at all 12 | met |
| bitstream mean at +0.25 FS, 256 cycles | 0.22 to 0.28 | not measured | whole-modulator transient stops early |
| bitstream mean under mismatch, 4 samples | 0.22 to 0.28 | not measured | as above |
| sine gain at −6 dBFS, 20 kHz, tt | ±0.5 dB | not measured | as above |
| supply power at tt | ≤ 0.85 mW | not measured | as above |
| comparator offset, 8 samples at tt (not binding) | none | sigma 7.64 mV | reported |
| SNDR, swing agreement, decimator rows | | not built | the model and sinc3_decim come later |

With the first ota1 (half the current of the present one) the whole-modulator DC run
finished at tt and gave a bitstream mean of exactly 0.25 (`signoff sim signoff/watsd2.toml
mod_dc --corner tt`), which shows the loop works. The present design stops the same
transient with 'timestep too small' after a few microseconds at every corner; see the
design notes.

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
`make census` runs the stall census of the whole-modulator transient, outside CI: mod_dc at
tt for 64 cycles from eight DC inputs 0.1 mV apart, one run folder per worker, and prints
how many runs reach their end, where the others stopped and the CPU time per clock.
`signoff run` ends with a verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list in `signoff/pending`, which `.ci/run` prints, so
the design is not signed off while that list holds a row. `.ci/run` installs what it
uses into `build/venv`, runs `make test`, prints the wall and CPU time it took, and fails
on SIGNOFF FAIL or ERROR.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block (bias, clkgen, ota1, ota2, comparator) and the wiring of int1, int2 and the modulator (sdm2) |
| benches/ | ngspice decks, one per bench of the sign-off configuration, and their shared rigs |
| scripts/ | measurements made outside ngspice (bitstream mean and sine fit, settling and booster recovery, noise folding) and the stall census |
| tests/ | tests of those measurements, and their input cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |

## Simulation cost

The whole-modulator transient costs about 3.8 CPU-s per clock at tt: a 70-cycle run of
the mod_sine deck with the first ota1 took 269 CPU-s on one core (schematic, ngspice 45 with KLU, reltol 1e-3
and a 2 ns step limit, the operating point included). That is four times the 1 CPU-s per
clock of the plan. About 320 PSP transistors are evaluated at some 200 time points per
clock, because every clock edge forces short steps. Each mod_dc or mod_sine run covers
296 clocks and takes about 20 to 30 minutes.

`make test` took 2859 s (48 minutes) of wall time on 8 cores in CI, over the 30-minute
aim. The longest items are the 12 int1_settle runs at reltol 1e-5 (about 12 minutes each)
and the whole-modulator runs.
