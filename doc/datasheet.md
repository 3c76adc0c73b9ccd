# watsd2 datasheet

watsd2 digitises one baseband channel of a portable NMR receiver. It is a fully
differential, second-order, one-bit switched-capacitor delta-sigma modulator of the
Boser-Wooley kind with a sinc³ decimate-by-128 filter, built in IHP SG13G2 at 1.2 V. The
modulator samples at 5.12 MHz, and the filter delivers 22-bit words at 40 kS/s over a
20 kHz band (OSR 128). Full scale is 0.5 V differential peak, set by VREFP − VREFN.

```
 VINP/VINN ──►[ int1 ]──v1──►[ int2 ]──v2──►[ comparator ]──Y──►[ sinc3_decim ]──► DOUT[21:0], DVALID
 VREFP/VREFN ──► DAC switches of int1 and int2, selected by Y in phase 2 ◄────┘
 CLK, RST ──►[ clkgen ]── phases, DAC selects, comparator clock     [ bias ]── OTA currents, VCMO, VCMI
```

Each integrator is a delaying integrator with a gain of 0.5 (Cs/Ci = 1/2 in cap_cmim),
so with unit quantizer gain the signal transfer function is 0.25z⁻²/(1 − 1.5z⁻¹ + 0.75z⁻²),
unity at DC, and the noise transfer function is (1 − z⁻¹)²/(1 − 1.5z⁻¹ + 0.75z⁻²). The
first integrator (Cs1 = 1 pF, Ci1 = 2 pF) is drawn with common-centroid capacitor arrays,
and every figure that involves it comes from its extracted layout.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog blocks and the decimator |
| VINP, VINN | analog in | common mode 0.6 V ± 50 mV | differential input, full scale ±0.5 V differential, source up to 1 kΩ per side |
| VREFP, VREFN | analog in | 0.85 V and 0.35 V | reference, 50 Ω source; VREFP − VREFN sets full scale |
| CLK | digital in | CMOS | 5.12 MHz, duty cycle 48 to 52%, 1 ns edges |
| RST | digital in | CMOS, active high | clears both integrators, the comparator's latch and the decimator |
| Y | digital out | CMOS | bitstream, valid from 5 ns after CLK falls until the next fall; 1 means v2 was positive |
| DOUT[21:0] | digital out | CMOS | decimator word, two's complement, DOUT/2²⁰ = (VINP − VINN)/(VREFP − VREFN) on average |
| DVALID | digital out | CMOS | high for one CLK period when a new word is on DOUT, every 128 clocks |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | 0 to 85 °C |
| Process corners judged | tt (1.2 V, 27 °C), ss with slow passives (1.08 V, 0 °C), ff with fast passives (1.32 V, 85 °C), each also at 1.08 and 1.32 V and at 0 and 85 °C where the table says 12 conditions |
| Clock | 5.12 MHz, 48 to 52% duty cycle, 1 ns edges through 50 Ω |
| Reference | 0.85 V and 0.35 V through 50 Ω and 2 pF |
| Input | common mode 0.6 V, each side through up to 1 kΩ and 2 pF |

## Operation

While CLK is high (phase 1) Cs1 samples the input and Cs2 samples v1. When CLK falls
the StrongARM comparator resolves v2 and its latch holds Y for one period. While CLK is
low (phase 2) the input plates of Cs1 and Cs2 go to VREFP or VREFN as Y selects, and
both integrators integrate, so that

v1[n+1] = v1[n] + 0.5 (u[n] − Y[n]·Vref),  v2[n+1] = v2[n] + 0.5 (v1[n] − Y[n]·Vref),

with Y[n] = ±1. At −6 dBFS v1 peaks near ±0.68 V differential and v2 near ±0.5 V.

The decimator registers Y on the rising edge of CLK, half a period after the decision,
and counts it as 0 or 1 in three 22-bit integrators. Three combs run once every 128
clocks, and the word is the window's sum less 2²⁰, so full scale is ±2²⁰ and every code
is used. The word shown after clock edge k covers the bits sampled at edges k − 385 to
k − 4 (the 382 taps of the sinc³ response), which is a group delay of about 195 clocks
(38 µs). After RST falls, DVALID first rises at the 386th rising edge, once the three
stages hold only bits sampled since, and then every 128 clocks.

## Performance

The figures come from the runs named in the last column:

- CI b968e43 is `.ci/run` on a clean clone of commit b968e43 with an empty HOME
  (2026-12-21). It reproduced every figure of the earlier CI run of 53530d1 on the same
  circuits. It failed only on the first form of the planted DAC fault, which later commits
  changed (design notes, DAC-sign fault that was no catch), together with the model
  bench's gain sweeps and swing error.
- The model rows at ss and ff come from `signoff sim signoff/watsd2.toml model --corner C`
  of this release's sources (2026-12-21), those at tt from `make doc-runs`, which also
  made the plots below.
- The decimator rows come from CI b968e43, whose decimator is this release's.

Source says what was simulated. Extracted means that every block is transistors and int1
is its extracted layout. Model means the real-number model with parameters taken from
block simulations on the extracted int1 at the same corner.

### Rows of the specification

| Row | Limit | Measured | Source | Run |
|---|---|---|---|---|
| SNDR at −6 dBFS over 20 kHz, lowest of 1.08/1.32 V and 0/85 °C | ≥ 74 dB | 79.09 (tt), 79.09 (ss), 78.28 dB (ff) | model | make doc-runs (tt), signoff sim (ss, ff) |
| In-band input-referred noise, estimate from .noise plus kT/C | ≤ 25 µVrms | 15.8 to 18.8 µVrms at 12 conditions | extracted | CI b968e43 |
| ota1 open-loop DC gain in its phase-2 network | ≥ 48 dB | 71.7 to 79.0 dB at 12 | extracted | CI b968e43 |
| ota1 loop phase margin, phase 2 | ≥ 60° | 78.1 to 80.7° at 12 | extracted | CI b968e43 |
| int1 settling to 0.1% of a full DAC step, from the rise of phase 2 at mid-swing | ≤ 80 ns | 39.0 to 69.9 ns at 12 (worst ss 1.08 V 0 °C) | extracted | CI b968e43 |
| Bitstream mean at +0.25 FS over 256 cycles | 0.22 to 0.28 | 0.250 (tt, ss and ff) | extracted | CI b968e43 |
| Supply power of the modulator and clock generator, tt | ≤ 0.85 mW | 0.525 mW | extracted | CI b968e43 |
| Model against transistors, peak v1 over 200 cycles of a −6 dBFS sine | ≤ 10% | 1.00% (tt), 0.53% (ss), 1.03% (ff) | model and extracted | make doc-runs (tt), signoff sim (ss, ff) |
| SNDR at tt, stretch | 80 dB | 79.09 dB, not met | model | make doc-runs |
| Dynamic range, −60 dBFS input, tt, stretch | 84 dB | 85.47 dB (ss 86.0, ff 85.2) | model | make doc-runs (tt), signoff sim (ss, ff) |
| Comparator offset, 8 mismatch samples at tt (not binding) | none | sigma 4.26 mV, −8.07 to 5.13 mV | schematic | CI b968e43 |

### Main function, stability, start-up and logic

| Row | Limit | Measured | Source | Run |
|---|---|---|---|---|
| Sine gain at −6 dBFS, 20 kHz, tt | ±0.5 dB | +0.03 dB | extracted | CI b968e43 |
| Bitstream mean under mismatch, 4 samples at tt | 0.22 to 0.28 | 0.242 to 0.250 | extracted | CI b968e43 |
| ota1 common-mode loop phase margin | ≥ 45° | 83.2 to 84.0° at 12 | extracted | CI b968e43 |
| ota2 loop phase margin, phase 2 | ≥ 60° | 91.2 to 93.1° at 12 | schematic | CI b968e43 |
| ota2 common-mode loop phase margin | ≥ 45° | 90.4 to 91.7° at 12 | schematic | CI b968e43 |
| Bias current 100 µs after a 1 ms supply ramp | 5 to 20 µA | 7.62 to 14.87 µA at 12 | schematic | CI b968e43 |
| Decimator self-checking bench, failures | 0 | 0 (370 words) | RTL in Icarus, with the model's bitstream | CI b968e43 |
| Decimator outputs unknown after reset | 0 | 0 | RTL in Icarus | CI b968e43 |
| Decimator setup slack, slow and fast, 5% derate | ≥ 0 | 77.48 ns | routed netlist, OpenSTA | CI b968e43 |
| Decimator hold slack, slow and fast, 5% derate | ≥ 0 | 0.100 ns (fast; slow 0.315 ns) | routed netlist, OpenSTA | CI b968e43 |
| Detailed route violations | 0 | 0 | routed layout | CI b968e43 |

### Rows of the project

| Row | Limit | Measured | Source | Run |
|---|---|---|---|---|
| ota1 gain at ±0.34 V per side | ≥ 42 dB | 48.5 to 77.4 dB at 12 | extracted | CI b968e43 |
| Step of v1 over the measured phase 2 | 490 to 510 mV | 496.6 to 498.3 mV at 12 | extracted | CI b968e43 |
| ota1 cascode gates back within 5 mV after a full DAC step | ≤ 80 ns | 26.4 to 51.2 ns at 12 | extracted | CI b968e43 |
| ota1 NMOS- and PMOS-cascode booster margins | ≥ 45° | 53.6 to 56.7° and 63.7 to 71.1° at 12 | extracted | CI b968e43 |
| ota2 NMOS-cascode booster margin | ≥ 45° | 61.4 to 65.0° at 12 | schematic | CI b968e43 |
| Fastest switch-gate edge | ≥ 1.0 ns | 1.09 to 1.80 ns at 12 | schematic | CI b968e43 |
| Phase overlap margin at 0.25 V from the rail | ≥ 0.5 ns | 0.87 to 2.68 ns at 12 | schematic | CI b968e43 |
| Non-overlap gap at mid-swing | 1.5 to 5 ns | 1.80 to 4.25 ns at 12 | schematic | CI b968e43 |
| Clock generator supply current | ≤ 40 µA | 4.8 to 7.3 µA at 12 | schematic | CI b968e43 |
| Cs1/Ci1 of each half as drawn | 0.495 to 0.505 | 0.4998 (P), 0.4999 (N) at tt, ss, ff | extracted | CI b968e43 |
| int1 area | ≤ 30,000 µm² | 29,476 µm² | layout | CI b968e43 |

The four planted faults are each caught by the row they aim at. The swap of phase 1
and phase 2 at int1 moves the step of v1 to −1.5 to −0.6 mV, and the Cs1 unit wired to
Ci1 fails LVS (both CI b968e43). With int1's DAC selects exchanged in the modulator's wiring,
the transistors' v1 stays at +1.15 V while the model in lockstep runs to −1.05 V, and the
swing error reads 190.5% (`signoff sim` of the model bench at tt on a patched copy,
2026-12-21). The dropped
comb delay makes all 370 words of the decimator bench fail (CI b968e43).

## Typical curves

The output spectrum of the model at tt, 1.2 V, 27 °C, for the −6 dBFS tone at 2.89 kHz
(2¹⁶ cycles, Hann window):

![Output spectrum of the model](spectrum.png)

The first integrator's output at the end of each phase 1, from the 200 cycles of the
transistor run that the model is compared with, beside the free-running model over 2¹⁶
cycles (tt):

![Swing histograms of the transistor run and the model](swing_histogram.png)

The step of v1 after a +FS sample and a −FS DAC step, on the extracted int1 at tt, 1.08 V,
0 °C:

![Settling of the first integrator](int1_settling.png)

The bias block from a 1 ms supply ramp to 1.08 V at tt, 0 °C (schematic):

![Bias start-up](bias_startup.png)

The drawn first integrator, 167.2 × 176.3 µm:

![int1 layout](int1_layout.png)

## Overload and reset recovery

With the tt block parameters the model holds each integrator within the range over which
its OTA was swept (v1 within ±1.05 V and v2 within ±0.95 V at 1.2 V). An input of 0.6 V,
1.2 times full scale, held for 1,000 cycles drives both integrators to that limit. After
it ends and the −6 dBFS sine returns, v1 and v2 are back within 1.1 times the range of an
undisturbed run after 10 cycles and stay there. RST for two cycles in the middle of a run
clears both integrators, which then stay within that range from the first cycle (`make
recovery`, model with the block parameters of `make doc-runs`, 2026-12-21). The
decimator adds its own memory: after RST falls DVALID rises again at the 386th clock,
and after an overload the words carry it for up to 385 clocks, three words.

## Model

The real-number model (model/sdm2_model.sv, Icarus) holds the difference equations of
the two integrators with the open-loop gain of each OTA as a function of its output
swing, the share of each step left unsettled at the end of phase 2, the input-referred
noise, the switches' offset step, and the comparator's offset. The model bench takes
every parameter from block simulations at the corner's process:

| Parameter | Block simulation | Conditions |
|---|---|---|
| ota1 and ota2 gain against output swing | ota1_swing and ota2_swing, static sweep | 1.08 and 1.32 V, 0 and 85 °C |
| int1 settling | int1_settle (0.1% band, exponential residue) | the same four |
| Input-referred noise, white per sample | int1_noise, in-band figure times √OSR | the same four |
| Input and DAC weights and offset step of both integrators, int2 settling | model_weights, 12 clocked cycles fitted by least squares | the corner's own |
| Comparator offset | comparator | the corner's own |

The bench first fits the weights and simulates the blocks at the corner's own condition,
then runs 243 cycles of the whole modulator on transistors and makes the model follow
them in lockstep from cycle 43 with the transistors' input samples and Y. It prints the
swing error, and then the lowest SNDR of the four conditions and the dynamic range at the
corner's own condition. Where the transistors' v1 reaches a part of ota1's sweep with
less than 20 dB of gain, ota1 was saturated, and the bench gives no SNDR.
