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

The datasheet (doc/datasheet.md) lists every row with its figure, its source and the run
that made it, and holds the plots. The figures below come from one CI run (`.ci/run` on a
clean clone of commit b968e43 with an empty HOME, 2026-12-21), which reproduced every
figure of the earlier CI run of 53530d1 on the same circuits, except the model rows,
which come from runs of this release's model bench named in the datasheet.
Every bench that holds the first integrator simulates the extraction of its drawn layout
(Magic's, with the fingers of each transistor joined); bias, clkgen, ota2 and the
comparator are schematics. The Source column says which. Each row is judged at the tt,
ss and ff corners, and where the table says 12 conditions at 1.08 and 1.32 V and at 0 and
85 °C at each of them. The four planted faults (phase 1 and phase 2 swapped at int1, the
DAC selects of int1 exchanged in the modulator's wiring, a Cs1 unit wired to Ci1 in the
layout, a comb delay dropped from the decimator) are each aimed at one row, which must
fail. The design is not
signed off while `signoff/pending` holds a row.

| Row | Limit | Measured | Source | Status |
|---|---|---|---|---|
| ota1 open-loop gain, phase-2 network, 10 Hz | ≥ 48 dB | 71.7 to 79.0 dB at 12 conditions | extracted int1 | met |
| ota1 loop phase margin, phase 2 | ≥ 60° | 78.1 to 80.7° at 12 | extracted int1 | met |
| ota1 common-mode loop phase margin | ≥ 45° | 83.2 to 84.0° at 12 | extracted int1 | met |
| ota2 loop phase margin, phase 2 | ≥ 60° | 91.2 to 93.1° at 12 | schematic | met |
| ota2 common-mode loop phase margin | ≥ 45° | 90.4 to 91.7° at 12 | schematic | met |
| int1 settling to 0.1% of a full DAC step, from the rise of phase 2 at mid-swing | ≤ 80 ns | 39.0 to 69.9 ns at 12 (worst ss 1.08 V 0 °C) | extracted int1 | met |
| in-band input-referred noise, estimate from .noise plus kT/C | ≤ 25 µVrms | 15.8 to 18.8 µVrms at 12 | extracted int1 | met |
| bias reference current after a 1 ms supply ramp | 5 to 20 µA | 7.62 to 14.87 µA at 12 | schematic | met |
| bitstream mean at +0.25 FS, 256 cycles | 0.22 to 0.28 | 0.250 (tt, ss and ff) | extracted int1 in the modulator | met |
| bitstream mean under mismatch, 4 samples at tt | 0.22 to 0.28 | 0.242 to 0.250 (v1 mean 116.2 to 143.2 mV) | extracted int1 in the modulator | met |
| sine gain at −6 dBFS, 20 kHz, tt | ±0.5 dB | +0.03 dB | extracted int1 in the modulator | met |
| supply power at tt | ≤ 0.85 mW | 0.525 mW | extracted int1 in the modulator | met |
| comparator offset, 8 samples at tt (not binding) | none | sigma 4.26 mV, −8.07 to 5.13 mV | schematic | reported |
| SNDR at −6 dBFS over 20 kHz, lowest of 1.08/1.32 V and 0/85 °C | ≥ 74 dB | 79.09 (tt), 79.09 (ss), 78.28 dB (ff) | model | met |
| peak v1 of the model against the transistors, 200 cycles at −6 dBFS | ≤ 10% | 1.00% (tt), 0.53% (ss), 1.03% (ff) | model and extracted int1 in the modulator | met |
| SNDR at tt, stretch | 80 dB | 79.09 dB | model | not met (stretch, gates nothing) |
| dynamic range at tt, −60 dBFS input, stretch | 84 dB | 85.47 dB | model | met |
| sinc3_decim self-checking bench and reset run | 0 failures, 0 unknown outputs | 0 and 0 | RTL in Icarus | met |
| sinc3_decim setup and hold slack, slow and fast, 5% derate | ≥ 0 | 77.48 ns and 0.100 ns | routed netlist | met |
| sinc3_decim detailed route violations | 0 | 0 | routed layout | met |

The project adds rows of its own for ota1's swing, the clock generator, the booster loops
and the drawn int1:

| Row | Limit | Measured | Source | Status |
|---|---|---|---|---|
| ota1 open-loop gain at ±0.34 V per side (ota1_swing) | ≥ 42 dB | 48.5 to 77.4 dB at 12 (worst ff 1.08 V 85 °C) | extracted int1 | met |
| fastest 10–90% edge of a switch-gate phase | ≥ 1.0 ns | 1.09 to 1.80 ns at 12 | schematic | met |
| time between one phase leaving conduction and the other entering it, 0.25 V from the rail | ≥ 0.5 ns | 0.87 to 2.68 ns at 12 | schematic | met |
| non-overlap gap at mid-swing | 1.5 to 5 ns | 1.80 to 4.25 ns at 12 | schematic | met |
| clock generator supply current | ≤ 40 µA | 4.8 to 7.3 µA at 12 | schematic | met |
| ota1 NMOS- and PMOS-cascode booster loop margins | ≥ 45° | 53.6 to 56.7° and 63.7 to 71.1° at 12 | extracted int1 | met |
| ota2 NMOS-cascode booster loop margin | ≥ 45° | 61.4 to 65.0° at 12 | schematic | met |
| ota1 cascode gates back within 5 mV after a full DAC step | ≤ 80 ns | 26.4 to 51.2 ns at 12 | extracted int1 | met |
| step of v1 over the measured phase 2 (int1_settle) | 490 to 510 mV | 496.6 to 498.3 mV at 12 | extracted int1 | met |
| Cs1/Ci1 of each half as drawn (`signoff/int1.toml`, int1_caps) | 0.495 to 0.505 | 0.4998 (P) and 0.4999 (N) at tt, ss and ff | extracted int1 | met |
| int1 area (`signoff/int1.toml`) | ≤ 30,000 µm² | 29,476 µm² | layout | met |
| fastest phase edge at fs, 1.32 V, 0 °C (`signoff/clkgen_crossed.toml`) | ≥ 1.0 ns | 1.16 ns | schematic | met |
| phase overlap margin and smallest gap at fs, 1.32 V, 0 °C | ≥ 0.5 ns, ≥ 1.5 ns | 1.08 ns, 2.05 ns | schematic | met |

Against the schematic with its estimated wire loads (CI run of commit ad0040c), the
extraction moved the worst settling from 64.3 to 69.9 ns, the step from 499.5 to 499.7 mV
to 496.6 to 498.3 mV, and the gain rows by 0.2 dB or less (design notes, int1 layout). The
clkgen bench also prints the time by which P2 opens before the DAC selects (1.53 to 2.99
ns at the 12 conditions) and the time from the last change of Y to the selects rising
(4.43 to 8.65 ns, with the comparator clocked through the top cell's reset gate as in the
modulator). The lockstep fit of mod_sine at tt gives an input weight of 0.4997 and a DAC
weight of 0.2498 V with a residual of 0.011 mV, against 0.4990 and 0.2551 V in an earlier
schematic run before P2 opened ahead of the selects. A 256-cycle fit of one input period
scatters by about ±0.2 dB from run to run.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for every block |
| VINP, VINN | analog in | common mode 0.6 V ± 50 mV | differential input, full scale ±0.5 V differential, source up to 1 kΩ per side |
| VREFP, VREFN | analog in | 0.85 V and 0.35 V | reference, 50 Ω source; VREFP − VREFN sets full scale |
| CLK | digital in | CMOS | 5.12 MHz, duty cycle 48 to 52%, 1 ns edges |
| RST | digital in | CMOS, active high | clears both integrators, the comparator's latch and the decimator, and holds the comparator in reset, so Y stays low |
| Y | digital out | CMOS | bitstream, valid from 5 ns after CLK falls until the next fall |
| DOUT[21:0] | digital out | CMOS | sinc3_decim word, two's complement, full scale ±2²⁰ |
| DVALID | digital out | CMOS | high for one CLK period with each new word, every 128 clocks |

While CLK is high (phase 1) Cs1 samples the input and Cs2 samples v1. When CLK falls the
comparator resolves v2 and its latch holds Y for one period. While CLK is low (phase 2)
the input plates of Cs1 and Cs2 are switched to VREFP or VREFN as Y selects, and both
integrators integrate. A Y of 1 means v2 was positive and subtracts VREFP − VREFN.
sinc3_decim (rtl/sinc3_decim.sv) registers Y on the rising edge of CLK and gives a word
DOUT = (sum of the window's Y counted as 0 and 1) − 2²⁰, so that DOUT/2²⁰ is the input
over full scale on average. After RST falls DVALID first rises at the 386th rising edge.

## Layout of int1

The first integrator is drawn, and every bench simulates its extraction. It measures
167.2 × 176.3 µm (29,476 µm², LVS run of `signoff/int1.toml`).

![int1 layout: the Cs1/Ci1 array with its switches at the top, the channel of Metal4 tracks, ota1 at the bottom](doc/int1_layout.png)

Cs1 and Ci1 of both halves are one array of 24 cap_cmim units of 250 fF (12.86 µm square)
in six columns and four rows, with the centroid of every group at the array centre, inside
a ring of narrow dummy units tied to VSS. Top plates face the OTA side and join on
TopMetal2 tracks; bottom plates join on Metal4 tracks under each row. The input and DAC
gates sit to the left of the array, beside a free area of 12.5 × 26.8 µm kept for input
choppers, and the OTA-side and reset switches below it. ota1 fills the bottom: the input pair
common-centroid (four units per side, ABBA over BAAB, in its own TAIL well), the sinks,
cascodes, loads and booster pairs interdigitated and mirrored about the cell's axis, and the
1.2 pF loads and CMFB capacitors on Metal5 and TopMetal1 over the transistors. A channel of
Metal4 tracks between the two joins them and takes every port to the block edge.

| Edge | Ports |
|---|---|
| left, on the switch column (Metal3) | VINP, VINN, VREFP, VREFN, P1D, P1DB, DP, DPB, DN, DNB |
| left, channel (Metal4) | VSS, IBIAS, BOOSTPP, GATEPP, BOOSTNP, GATENP |
| right, channel (Metal4) | VDD, CMC, CMS, BOOSTPN, GATEPN, BOOSTNN, GATENN, P1B, P2B, P1, P2, VCMO, VCMI, OUTP, OUTN, OTAINP, SUMP, RSTI, SUMN, OTAINN |

The loop-break pairs (SUMP and OTAINP, SUMN and OTAINN, CMS and CMC, each booster output
and its cascode gate) leave on neighbouring tracks, and the level above joins them. VSS and
VDD run the full width of the channel. `signoff/int1.toml` runs the kit's KLayout DRC deck,
LVS (Magic and Netgen) and the extraction in CI, holds the drawn capacitor ratio Cs1/Ci1
of each half to 0.5 within 1% (int1_caps) and the area to 0.03 mm², and plants one Cs1
unit wired to Ci1's track in the layout script, which LVS must refuse.

## Use

You need these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges each figure against the locked limits |
| ngspice 45 | every simulation, with the kit's OSDI models (PSP 103, r3_cmc) |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models and the sg13g2_stdcell SPICE netlists |
| GNU make, Python 3 | the commands below, and NumPy, pytest and pytest-xdist from `requirements.txt` |
| Magic 8.3, Netgen, KLayout | drawing int1 (Magic), and through `signoff` its DRC (KLayout), LVS (Magic and Netgen) and extraction; KLayout's Python module (`$PYTHON_EXE`) adds EXTBlock to the GDS and draws the layout picture |
| Icarus Verilog 13 | the real-number model and the decimator's bench and reset run |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys and OpenROAD | sinc3_decim from RTL to a routed layout on sg13g2_stdcell |
| matplotlib (`requirements-plots.txt`) | the datasheet plots (`make plots`), outside CI |

On a fresh machine:

    make sim     # the whole modulator at tt (mod_dc and mod_sine), printing their figures
    make test    # the unit tests, then signoff run on every configuration in signoff/

`make layout` draws int1 into build/layout/int1.gds, and `make extract` extracts it and
joins the fingers of each transistor into build/layout/int1_pex.spice, the netlist of int1
that every bench simulates (both run before any simulation target).
`make bench BENCH=ota1_ac CORNER=ss` runs one bench at one corner while you design.
`make census` runs the stall census of the whole-modulator transient, outside CI: full-length
runs of mod_dc from DC inputs 0.1250 V upward in 0.1 mV steps and of mod_sine from amplitudes
0.2500 V upward in 0.1 mV steps, four of each at tt unless you give `CORNER=tt,ss,ff`,
`RUNS=2` or `JOBS=3`, one run folder per run under build/census. `SAMPLES=4` runs the four
mismatch samples of the sign-off beside each nominal mod_dc run, each counted as a run
(it needs `JOBS` of 5 or more). It prints the runs that went through, the clock cycle and
edge of each stop, the failed starts, and the CPU time and Newton iterations per clock
that ngspice's `rusage` reports.
`make crossed` runs each block's shortest bench (bias_startup, clkgen, comparator, ota1_ac,
ota1_swing, ota2_ac, int1_settle) outside CI at the crossed corners of `benches/crossed.toml`:
slow transistors with fast passives, fast transistors with slow passives, and the kit's sf
and fs corners, each at 1.08 V and 85 °C and at 1.32 V and 0 °C. On 2026-12-21 every row
was met at all eight crossings (design notes, Crossed corners). The crossing that once
failed, fs at 1.32 V and 0 °C, is kept in CI as the clock generator rows of
`signoff/clkgen_crossed.toml`.
`make doc-runs` runs the model, int1_settle and bias_startup at tt into build/doc, and
`make -B plots` then draws the datasheet's plots from that run. `make recovery` runs the
model's overload and reset recovery with the block parameters of that run.
`signoff run` ends with a verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list in `signoff/pending`, which `.ci/run` prints, so
the design is not signed off while that list holds a row. `.ci/run` installs what it
uses into `build/venv`, runs `make test`, prints the wall and CPU time it took, and fails
on SIGNOFF FAIL or ERROR.

## Layout of the repository

| Folder | Contents |
|---|---|
| model/ | the real-number model of the modulator and its runs (SystemVerilog) |
| rtl/ | sinc3_decim (SystemVerilog) |
| flow/ | the configuration of sinc3_decim for the OpenROAD flow |
| cells/ | one SPICE subcircuit per block (bias, clkgen, ota1, ota2, comparator, and int1, which holds ota1 and is drawn) and the wiring of int2 and the modulator (sdm2) |
| layout/ | the Magic Tcl script that draws int1: its shared procedures, ota1, the capacitor array with its switches, and the top cell |
| benches/ | ngspice decks, one per bench of the sign-off configuration, their shared rigs, and the crossed-corner configuration of make crossed |
| scripts/ | measurements made outside ngspice (bitstream mean and sine fit, settling and booster recovery, noise folding, clock phase edges, gaps and overlap, wiring capacitance of a net, SNDR, the model's block parameters and swing agreement), the model bench, the decimator's bench and flow scripts, the stall census, the layout's helpers (EXTBlock, joining extracted fingers, the picture) and the datasheet plots |
| tests/ | tests of those measurements, and their input cases |
| signoff/ | the sign-off configurations (the modulator, the drawn int1, and the clock generator at its crossed corner), the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review and the design notes |

## Simulation cost

The whole-modulator transient costs about 1,140 Newton iterations per clock: 1,105 to
1,144 in the eight whole-modulator runs of the CI runs of 53530d1 and b968e43 (extracted
int1, ngspice 45 with KLU, reltol 1e-3, a 2 ns step limit and a breakpoint every 1 ns
through the 16 ns after each CLK edge), as many as on the schematic before the layout.
About 300 PSP transistors are evaluated at each time point, the 80 of int1 among them once
their fingers are joined, and most points fall in the two 16 ns windows of the breakpoint
comb, because ngspice restarts with a short first-order step after each breakpoint. A
breakpoint every 0.5 ns cost about 1,350 iterations per clock, and the same cells take
about 910 without a comb, but a step across a gate edge can then stop the transient
(design notes, Run time with the breakpoint comb, and Census with mismatch samples and a
1 ns comb).

The CI run of 53530d1 printed 1,057 s of wall time for `make test` on 8 cores and 6,428 CPU-s
(107.1 CPU-minutes) for the whole run, of which the eight whole-modulator runs took 4,039
CPU-s at 1.49 ms per Newton iteration, and the unit tests 3.5 minutes of wall time. A
second run on commit 5d3e422, which changed only documents, printed 980 s and 6,086 CPU-s
(101.4 CPU-minutes) with the same verdicts. Four earlier CI runs of the schematic on the
same day, at the same iterations per clock, took 143, 151, 129 and 148 CPU-minutes (commits ba25092, dbce254, 6529360 and ad0040c) at 1.9
to 2.3 ms per iteration, against the 150 CPU-minutes that `make test` may take on the
machine that runs it. CPU seconds per iteration vary that much between the machines and
runs here, and on the slowest seen (about 3.3 ms per iteration) this run would take about
230 CPU-minutes, close to two hours of wall time on two cores, at the edge of CI's 120
minutes. The cost therefore stays in `signoff/pending` with these figures.

Those runs had no model bench and no decimator. The model bench simulates its blocks at
four conditions a corner and runs a 243-cycle transistor run of the whole modulator, and the
decimator's flow takes about 4 CPU-minutes. The first CI run with both (commit b968e43)
printed 2,176 s of wall time for `make test` on 8 cores and 12,279 CPU-s (204.7
CPU-minutes), at about 2.07 ms per Newton iteration; the model bench took 1,130 to 1,300
s at each corner, 530 to 550 s of it in its transistor run. The planted swap of int1's
DAC selects now costs one more transistor run at each corner, with the blocks at the
corner's own condition (design notes, DAC-sign fault that was no catch). With the fault
in that form, the CI run of 71d7ace printed 2,404 s of wall time and 10,021 CPU-s (167.0
CPU-minutes) at about 1.44 ms per Newton iteration. The planted phase
swap rebuilds and extracts the layout and reruns int1_settle at the 12 conditions (77 s of
wall time), and the drawn int1's DRC, LVS, extraction and layout fault take under a minute.
