# Bostra

Bostra is an on-die temperature sensor IP for a wearable low-power radio SoC on IHP SG13G2. It reads die temperature from 25 to 45 C and returns an 11-bit code once per conversion of 16, 128, 256 (the default) or 2048 cycles of an 8 kHz clock. A pair of diode-connected npn13G2 transistors, biased at a current ratio of 1 to 6, gives VBE and delta-VBE. A first-order incremental converter balances them through a 120-unit cap_cmim array that applies a multi-ratio pre-gain (alpha 18, k1 to k4 of 6, 9, 5 and 10) with block-based data weighted averaging (BDWA). Each bit value uses its own rotation of the twelve array columns, so the ratio of delta-VBE to VBE charge is set by unit counts averaged over one rotation rather than by the matching of single capacitors.

The loop balances

    Q0 = Cu (108 dVBE - 9 VBE)     bit 0: 108 delta-VBE units, 9 VBE units
    Q1 = Cu (90 dVBE - 10 VBE)     bit 1: 90 delta-VBE units, 10 VBE units

and the fraction of ones is mu' = Q0 / (Q0 - Q1) = 15 mu - 9, with mu = 18 dVBE / (VBE + 18 dVBE). The ratio p = 6 and the unit current of 45 nA put mu' near 0.5 at 35 C at the typical corner. The code covers about 15 to 56 C and clips at 0 and len - 1 beyond, so that the specified range of 25 to 45 C lies well inside it (`doc/linearity.rst`).

## Block diagram

```
            VBP VBPC                      PH1B PH2 PH2B  D[23:0] V[23:0]
 bostra_bias ------> bostra_core  LINE_L ----> bostra_array (120 x cap_cmim) --TOP--+
   |   |  VCM        7 unit sources LINE_H ----> 12 columns, 24 blocks               |
   |   |   \         10 + 10 npn13G2                                                 v
   |   |    \        crossbar (SWAP)            bostra_sc: top switches, 120-unit dummy,
   |   |     \                                  Cint pair, reset (RST and PH1), choppers
   |   IOTA   +-------------------------------> |  SUMP SUMN <-> INP INN   OUTP OUTN <-> VOP VON
   |          bostra_ota (Miller, CMFB to VCM) <+                                   |
   ICMP --------------------------------------> bostra_comparator (two stages, latch) ---------> BIT
                                                                                   ^ STROBE
 CLK --> bostra_clkgen --> PH1 PH1B PH1E PH2 PH2B PH2E STROBE CLKD                 |
                                                                    CLKD, BIT --> bostra_ctrl
                                         D, V, SEL, SWAP, RST, CHOP, CODE, DONE <--
```

## Results

The figures below come from `.ci/run` on a clean clone of 9b87db6 (2026-12-24, empty HOME, 80.4 minutes on the eight cores of this machine). Both configurations ended SIGNOFF PASS: `signoff/bostra.toml` with all 30 of its spec items and its three faults, and `signoff/array.toml` with DRC, LVS, extraction, the alpha error of the drawn array and its layout fault. The project's 113 tests passed, and `signoff/pending` was printed with the items below it. The CI run of the previous submission's landing, on 40df0a6, passed in 5,380 s. `.ci/run` on a clean clone of 7e09128, which differs from 9b87db6 only in documents, curves, the text of `signoff/pending` and a comment, ended the same way with every figure of the table below unchanged, in 95.2 minutes: its conversion took the same 1,083,110 iterations in 86.2 minutes against 72.8, so the time of a run varies by about a fifth on this machine.

Every row below comes from the CI run on 9b87db6. In that run `bostra_array` was simulated from its drawn and extracted layout and every other cell from its schematic. Rows are judged at the three locked corners (tt 1.2 V 27 C, ss_cold 1.1 V 0 C, ff_hot 1.3 V 70 C). The margin is the distance of the worst corner from the limit, as a fraction of the limit; where the limit is 0 there is no fraction, and the figure itself is the distance.

| row | limit | tt | ss_cold | ff_hot | margin | bench |
|---|---|---|---|---|---|---|
| conversion_typical (code error of a 256-cycle conversion at 37 C) | at most 2 LSB | 0.115 | | | 94% | conv |
| conversion_corners (two 16-cycle conversions after the integrator is driven to a rail, the worse one) | at most 2 LSB | 0.130 | 0 | 0 | 93% | clip |
| analog_power (converting) | at most 3 uW | 1.18 | | | 61% | power |
| ota_dc_gain | at least 72 dB | 83.6 | 82.9 | 81.7 | 13% | ota_loop |
| ota_phase_margin (worst integrator phase) | at least 55 deg | 81.9 | 83.6 | 77.5 | 41% | ota_loop |
| cmfb_phase_margin (worst integrator phase) | at least 55 deg | 80.6 | 82.4 | 76.3 | 39% | ota_loop |
| bias_loop_phase_margin | at least 55 deg | 73.9 | 75.6 | 72.4 | 32% | bias_loop |
| bias_startup (within 1% of final current after a 100 us ramp) | at most 1 ms | 0.079 | 0.100 | 0.098 | 90% | startup |
| alpha_error (ratio error of the array over a BDWA cycle: delta-VBE to VBE charge of each bit value against 108:9 and 90:10, the worse of the two; worst of 10 mismatch samples, extracted array with the integrator) | at most 0.1% | 0.0268 | 0.0266 | 0.0240 | 73% | array |
| alpha_error of `signoff/array.toml` (ratio error of the array over a BDWA cycle: delta-VBE to VBE charge of each bit value against 108:9 and 90:10, the worse of the two; worst of 10 mismatch samples, extracted array alone) | at most 0.1% | 0.0294 | 0.0289 | 0.0233 | 71% | array_alone |
| core_line_error (own row) | at most 10 uV | 0.210 | 0.743 | 0.777 | 92% | core |
| comparator_decisions (own row) | 0 wrong | 0 | 0 | 0 | limit 0 | comparator |
| comparator_bit_changes (own row) | at most 1 change | 1 | 1 | 1 | 0% (one change a cycle is the design) | comparator |
| clkgen_gap (own row) | at least 20 ns | 64.5 | 89.0 | 52.1 | 161% | clkgen |
| clkgen_early_lead (own row) | at least 0 ns | 4.09 | 4.77 | 3.87 | limit 0 | clkgen |
| clkgen_strobe_in_phase1 (own row) | at least 0 ns | 6.32 | 7.81 | 5.75 | limit 0 | clkgen |
| clkgen_strobe_before_clkd (own row) | at least 0 us | 0.796 | 0.811 | 0.846 | limit 0 | clkgen |
| clkgen_clkd_fall, clkgen_clkd_rise (own rows) | 1 to 5 us | 2.88, 2.78 | 3.77, 3.18 | 2.31, 2.69 | 25% (fall at ss_cold) | clkgen |
| inaccuracy_high (systematic error, mean + 3 sigma over 20 samples) | within 0.8 C | 0.097 | 0.187 | 0.200 | 75% | model |
| inaccuracy_low (systematic error, mean - 3 sigma over 20 samples) | within 0.8 C | -0.120 | -0.126 | -0.136 | 83% | model |
| inaccuracy_high_stretch, inaccuracy_low_stretch | within 0.4 C | 0.097, -0.120 | 0.187, -0.126 | 0.200, -0.136 | 50% | model |
| reading_error_high (one conversion with noise, mean + 3 sigma over 20 samples, own row) | within 0.8 C | 0.359 | 0.344 | 0.365 | 54% | model |
| reading_error_low (the same, mean - 3 sigma, own row) | within 0.8 C | -0.325 | -0.330 | -0.359 | 55% | model |
| supply_shift (model) | at most 0.1 C | 0.020 | 0.009 | 0.078 | 22% | model |
| model_agreement (mu' of a 128-cycle conversion at 37 C, transistors against model) | at most 0.01 | 0 (codes 70 and 70) | 0 (68 and 68) | 0 (68 and 68) | 100% | agree |
| model_agreement_fine (fine mu' of the same conversion against the model's balance, own row) | at most 0.0025 | 0.00017 | 0.00012 | 0.00022 | 91% | agree |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | limit 0 | logic |
| flow_violations | 0 | 0 | | | limit 0 | flow |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 797.7, 0.116 | | | limit 0 | flow |

The whole-circuit decks ran with the settings described under Verification, and every one of them ran to its end. The 256-cycle conversion at 37 C reads code 140 against 140.115 predicted from its sampled core voltages (VBE 504.711 mV, delta-VBE 49.098 mV). The drawn array passes the kit's KLayout DRC deck with no violation, matches its schematic in LVS, and covers 30,998 um2 (`signoff run signoff/array.toml`, same CI run). The layout fault is caught by LVS there, with the unit areas of blocks A and B swapped. The alpha_error row of `signoff/array.toml` is judged by `array_alone`, the same phase 2 gains on the drawn array alone with one integrating capacitor on TOP, because the integrator's cells are not drawn.

The 16-cycle conversions of clip read code 5 against an ideal 5.130 and 5.113 at tt and 27 C in the two conversions after the kick, 0 at ss_cold (mu' is -0.37 at 0 C) and full scale at ff_hot (mu' is 1.28 at 70 C), so a loop left at a rail would have read far off. Over 25 to 45 C mu' rises by about 0.024 per C, about 0.16 C per LSB of a 256-cycle code.

In the model rows of the same run the systematic error of a sample without mismatch reads -0.036 to 0.032 C at tt, -0.063 to 0.082 C at ss_cold and -0.159 to 0.164 C at ff_hot, and over the 60 samples the trim term T_trim lies between -0.72 and 1.20 C, so one trim at 37 C removes the spread of the corners and of mismatch while the equation's slope serves every corner. The trim's own noise, from 8 conversions with noise, is 0.019 to 0.042 C (1 sigma over noise draws, `trim_noise_c`). The estimated noise on Cint in each cycle is 1.05 to 1.27 mV over the samples. The residue carried over 25 to 45 C moves the nominal error by 0.056, 0.045 and 0.140 C at the three corners (`residue_over_temperature_c`); the samples keep their 37 C residue, as `signoff/pending` says. The comparator offset reads 0.13 to 0.49 mV without mismatch and -11.7 to 10.6 mV over the samples, and the OTA offset moves -6.0 to 2.96 mV on Cint in each cycle before the chop cancels it. In the agreement runs the transistor conversion sampled LINE_L at 504.711, 506.840 and 506.256 mV and delta-VBE at 49.0981, 49.1071 and 49.0589 mV (tt, ss_cold, ff_hot), against 504.714, 506.843 and 506.229 mV and 49.0953, 49.1035 and 49.0866 mV in the model's core deck; the model's residue, formed against the core deck's lines, holds that difference, and model_agreement_fine reads 0.00022 at most. The equation of `bostra/equation.json` was fitted to the nominal tt run on 148d70d.

The rows not yet met are listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the locked corners and mismatch. It is a tool of this workplace and is not part of the project. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

There are two configurations. `signoff/bostra.toml` (kind models) holds every locked row. It includes `signoff/bostra.limits.toml`, an unchanged copy of the locked limits, lists the seven leaf cells, and simulates `bostra_array` from its drawn layout. The whole-circuit decks include `spice/bostra_top.spice` themselves. `signoff/array.toml` (kind analog) holds the drawn array alone, with the kit's DRC deck, LVS, extraction and the alpha error of the extracted array at the three locked corners, from a bench (`array_alone`) that loads TOP with one integrating capacitor in place of the integrator, which is not drawn. `crossings/crossings.toml` adds the four crossings of the specification's ranges to `signoff/bostra.toml` for `make crossings`, outside CI.

## Use

Two commands set up everything on a fresh machine with the tools of this workplace (ngspice, Icarus Verilog, Magic and signoff):

    make conversion   # one 256-cycle conversion at 37 C on the typical corner; prints code and mu'
    make test         # the project's own tests

`make signoff` runs every configuration under `signoff/`, as `.ci/run` does. `make logic` runs the logic bench and reset test, and `make curves` draws the datasheet curves from the run folders of `signoff run`. `make linearity` runs the model from 0 to 70 C at every corner and writes `doc/linearity.rst`, a record too long for CI. `make layout` draws the array into `build/layout/bostra_array.gds`, and `make layout-png` renders `doc/bostra_array_layout.png` from it. `make crossings` runs each block's shortest bench at the four crossings and writes `doc/crossings.rst`, and `make offsets` runs the OTA offset bench over 30 mismatch samples. `make power-blocks` meters the supply current of each block in a 16-cycle conversion at tt, and `make noise-check` checks the model's noise estimate with seeded trrandom sources in the charge transient of a nominal tt model run (`NOISE_CHECK_RUN`); both feed the datasheet and run outside CI. A conversion takes about 73 minutes of CPU (see below).

## Pins

`bostra_top` is the analog macro. Its digital pins are driven by `bostra_ctrl` and swing from VSSA to VDDA, because the drivers inside each cell run on VDDA.

| pin | direction | domain | meaning |
|---|---|---|---|
| VDDA | supply | analog | 1.1 to 1.3 V |
| VSSA | supply | analog | ground, and the emitter node of the core |
| CLK | input | VDDA | 8 kHz clock, 50% duty cycle; phase 1 while low, phase 2 while high |
| EN | input | VDDA | high enables the bias; low turns off the bias and every current it feeds |
| SEL0..SEL6 | input | VDDA | high steers unit source i to transistor A, low to B |
| SWAP | input | VDDA | high makes B the low-current transistor of the sensing crossbar |
| RST | input | VDDA | int_rst; shorts both integrating capacitors while PH1 is also high |
| CHOP | input | VDDA | swaps the OTA's inputs and outputs |
| D0..D23, V0..V23 | input | VDDA | block modes: D high puts the block on LINE_H in phase 2, V high on LINE_Z, neither keeps it on LINE_L; D0..D11 and V0..V11 are the 9-unit blocks A of columns 0 to 11, D12..D23 and V12..V23 the 1-unit blocks B |
| BIT | output | VDDA | comparator decision; changes once a cycle, as STROBE closes early in phase 1 and before CLKD falls |
| CLKD | output | VDDA | logic clock, CLK delayed by 1 to 5 us |

`bostra_ctrl` runs on VDDD and is clocked by CLKD. Every output changes on the falling edge of CLKD except int_rst, which falls on the rising edge of CLKD in cycle 0.

| port | direction | meaning |
|---|---|---|
| clk | input | CLKD from `bostra_top` |
| rst_n | input | asynchronous reset, active low; also clears code |
| en | input | low holds the logic in reset; a rise starts the 16-cycle wait |
| len[1:0] | input | conversion length: 0 for 256 cycles, 1 for 128, 2 for 16, 3 for 2048; sampled at cycle 0 |
| bit_in | input | BIT from `bostra_top` |
| d[23:0], v[23:0] | output | block modes, to D0..D23 and V0..V23 |
| sel[6:0] | output | unit source steering, to SEL0..SEL6 |
| swap | output | to SWAP |
| int_rst | output | to RST; high through the wait and cycle 0 |
| chop | output | to CHOP; rises at cycle len/2 |
| code[10:0] | output | count of ones of the last complete conversion, 0 to len - 1; held until the next conversion completes or rst_n falls |
| done | output | one-cycle pulse that rises with the falling edge of CLKD in cycle len - 1, when code is loaded |

A reading is mu' = (code - 0.5) / (len - 1). Conversions run back to back while en is high, and the first done comes about 16 + len cycles after en rises.

## Cells

Every cell is a hand-written subcircuit in `spice/`, one file each, on the kit's devices. `bostra_top` holds instances only.

| cell | ports | contents |
|---|---|---|
| bostra_bias | VDDA VSSA EN VBP VBPC VCM IOTA ICMP | delta-VBE/R PTAT reference (3 against 24 npn13G2, rhigh), amplifier, start-up latch, unit-source replicas, VCM follower, 50 nA sinks |
| bostra_core | VDDA VSSA VBP VBPC SEL0..SEL6 SWAP LINE_L LINE_H LINE_Z | 7 cascoded 45 nA unit sources steered to transistor A or B, 10 npn13G2 per transistor, sensing crossbar |
| bostra_array | VDDA VSSA TOP LINE_L LINE_H LINE_Z PH1B PH2 PH2B D0..D23 V0..V23 | 120 cap_cmim units (20 fF) in 12 columns of 10, block switches and their drivers, phase 2 bus switches; drawn (`layout/bostra_array.tcl`) |
| bostra_sc | VDDA VSSA TOP VCM SUMP SUMN INP INN OUTP OUTN VOP VON PH1 PH1E PH2E RST CHOP | top-plate switches, 120-unit dummy, 0.8 pF Cint pair, reset gated by PH1, input and output choppers |
| bostra_ota | VDDA VSSA INP INN OUTP OUTN VCM IOTA | Miller two-stage fully differential OTA, PMOS inputs, continuous common-mode feedback to VCM |
| bostra_comparator | VDDA VSSA INP INN STROBE ICMP BIT | PMOS-input preamplifier with mirror load, current-limited second stage, master latch transparent in the STROBE window, buffered into a slave latch with weak feedback that drives BIT |
| bostra_clkgen | VDDA VSSA CLK PH1 PH1B PH1E PH2 PH2B PH2E STROBE CLKD | non-overlapping phases (53 to 90 ns gap), top-plate phases leading the bottom-plate phases by 3.8 to 4.8 ns, a 1.4 to 2.9 us STROBE window gated by PH1B, CLKD 2.3 to 3.8 us after CLK from one 80 um device on each side |
| bostra_top | VDDA VSSA CLK EN SEL0..SEL6 SWAP RST CHOP BIT CLKD D0..D23 V0..V23 | wiring of the cells above |

The control logic is `rtl/bostra_ctrl.sv`, one synthesisable module clocked by CLKD. It holds int_rst for 16 cycles after rst_n or en rises, resets the integrator once per conversion (int_rst falls on the rising edge of CLKD in cycle 0), forces bit 0 in cycle 0, keeps a BDWA pointer, a source index and a swap bit for each bit value, changes the chop state at cycle len/2, and loads the count of ones into code with a one-cycle done pulse at the falling edge of cycle len - 1. The comparator input is named `bit_in`, because `bit` is a SystemVerilog keyword. `len` selects 256 (0), 128 (1), 16 (2) or 2048 (3) cycles, and the cycle counter, the count of ones and code are 11 bits wide. `sel[i]` high sends unit source i to transistor A, and swap high makes B the low-current transistor.

In the benches the logic runs in ngspice through d_cosim with Icarus (`benches/cosim/bostra_ctrl_cosim.sv`, built by `make cosim`). Its outputs leave through dac bridges and 2 kohm, which stand for the logic's own output cells, and reach the switches through the drivers inside each cell. The Icarus shim takes ports of at most 32 bits, so the wrapper has one input vector and three output vectors.

No 2048-cycle conversion runs on transistors in CI. The circuit does the same thing in every cycle at every length, and a 256-cycle transistor conversion already takes over an hour of CPU. The logic bench covers the 2048-cycle schedule, and the model gives its resolution (resolution_2048).

## Choices where the plan left room

| item | choice | reason |
|---|---|---|
| ratio p and unit current | p = 6, I_u = 45 nA at 27 C (PTAT) | centres mu' at 0.50 at 35 C with ten instances per transistor |
| transistor size | 10 npn13G2 for each of A and B | averages the 10% per-instance area draw |
| transistor node capacitors | 200 fF cap_cmim on each | absorbs the line kicks of the phase edges |
| array switches | p devices to LINE_L and to the LINE_H bus, t switches to LINE_Z, and an idle hold of two series p devices gated by D and V | an off n switch with gate and one terminal at ground leaks out of the diode lines, and the series hold needs no decode gate, so a cell has 9 MOS |
| LINE_Z | the emitter node, joined to VSSA in `bostra_top` | the layout must run it as its own line from the emitter contacts |
| VDDD, VSSD | not ports of `bostra_top` | the logic runs in the benches; the benches supply it from VDDD |
| VCM | 0.36 to 0.47 V over every corner and 0 to 70 C | follower on a replica branch with 2 pF |
| comparator latch | two continuous gain stages, then a master-slave latch clocked by a STROBE window early in phase 1 | a PMOS-input StrongARM did not regenerate at ss_cold and 1.1 V; the integrator output stands still in phase 1, and BIT changes once a cycle, 0.8 us before the logic samples it |

## Verification

Every transistor row of the locked limits has a bench, run at every locked corner (tt, ss_cold, ff_hot). The benches are plain ngspice decks in `benches/`. The whole-circuit decks (`conv`, `clip`, `power`, `agree`) share `benches/harness.inc`, which holds the device under test and includes `benches/drive.inc` with the supplies, the clock, the enable and the logic. Their figures, and those of the array bench, are computed by `bostra/measure.py` from what the decks write, and that module has its own tests in `tests/`.

| bench | rows | what it runs |
|---|---|---|
| conv | conversion_typical | whole circuit at tt and 37 C, 16-cycle wait and one 256-cycle conversion; code against 255 mu' + 0.5 from the sampled core voltages |
| clip | conversion_corners | whole circuit from a supply ramp; a source of the bench drives 1.2 pC between the summing nodes in phase 2 of the last wait cycle, toward the rail that reads far from the ideal code, then two back-to-back 16-cycle conversions at the corner temperature, each against the clipped ideal code of its own sampled core voltages; the worse one is judged, and a run whose integrator was not at a rail before cycle 0 fails |
| power | analog_power | whole circuit, mean VDDA power over a 16-cycle conversion |
| ota_loop | ota_dc_gain, ota_phase_margin, cmfb_phase_margin | OTA in the reset, phase 1 and phase 2 configurations of the integrator, Tian injection for the differential loop |
| bias_loop | bias_loop_phase_margin | amplifier loop of the PTAT reference (Blackman's relation at VBP) |
| startup | bias_startup | bias from a 100 us supply ramp until the unit current stays within 1% |
| array | alpha_error | array, switches, `bostra_sc` and OTA in the phase 2 configuration; charge gain of LINE_H and LINE_Z at every pointer position of both bit values, summed over a BDWA rotation; the operating point of every solve must hold the outputs' mean within 20 mV of VCM, or the run fails |
| array_alone | alpha_error of `signoff/array.toml` | the drawn array and its switches alone, TOP on one integrating capacitor (`cap_cmim`, 0.8 pF) and 1 Gohm to 0.41 V; the same gains as `array`, whose ratio does not depend on the load that both share |
| core | core_line_error (own row) | bias, core and array at the operating point; each line against its transistor node in both swap states; the run fails unless the supply draws at least 200 nA, LINE_L lies between 0.3 and 0.9 V and delta-VBE within 20% of (kT/q) ln 6 |
| comparator | comparator_decisions, comparator_bit_changes (own rows) | comparator biased from `bostra_bias` and strobed by `bostra_clkgen`, inputs of +-1 mV and +-200 mV at VCM through 100 kohm onto 0.8 pF; the decision where the logic samples BIT, and the crossings of BIT in each cycle; prints the offset from two slow ramps |
| clkgen | clkgen_gap, clkgen_early_lead, clkgen_strobe_in_phase1, clkgen_strobe_before_clkd, clkgen_clkd_fall, clkgen_clkd_rise (own rows) | clock generator loaded by the array, `bostra_sc`, the OTA and the comparator; non-overlap gap, lead of PH1E and PH2E, STROBE window, CLKD delays |
| ota_offset | none | OTA in `bostra_sc` in unity feedback, input offset and the residue of the chopper, over mismatch samples (`make offsets`) |
| model (command) | inaccuracy_high, inaccuracy_low and their stretch rows, reading_error_high, reading_error_low, resolution_2048 (own rows), supply_shift | `python3 -m bostra.model bench`: the block decks of the model at the corner and sample, then the noise-free balance at each degree from 25 to 45 C after a trim at 37 C, and single conversions with noise; the nominal run adds the spread of 100 conversions with noise at 37 C at each length |
| agree (command) | model_agreement, model_agreement_fine (own row) | `python3 -m bostra.agree`: a 128-cycle whole-circuit conversion at 37 C (`benches/agree.sp` with `benches/harness.inc`), then the model's own block decks and its prediction of the same conversion; the fine mu' of the transistor conversion, from its code and its final integrator state, against the model's balance |
| logic (command) | logic_bench, logic_reset | `python3 -m bostra.logic`: the self-checking testbench and the reset test of `bostra_ctrl` in Icarus Verilog, against vectors that `bostra/schedule.py` writes |
| flow (command) | flow_violations, flow_setup_slack, flow_hold_slack | `flow/run.sh`: the stock OpenROAD flow on `bostra_ctrl` for the ihp-sg13g2 platform, timed after routing at the slow and fast corners |

The whole-circuit decks start both supplies from zero with a 10 us ramp and raise EN at 20 us, so no CLK edge and no start-up falls inside the ramp, and the enable source holds the step under 0.25 us for the first 60 us. The clock is an explicit PWL source (`benches/stimulus.inc`, written by `benches/stimulus.py`), because ngspice's PULSE source misplaces a breakpoint at some edges, and it carries a point every 5 ns for 0.2 us after each edge, so that the step stays short while the clock generator's gap ramp fires the chain of phase edges; the enable source does the same through its edge, where the bias turns on. Without those points a step of 6 to 40 ns across that chain failed in Newton, and no retry recovered. The decks share one options line in `benches/harness.inc`: gear integration at reltol 1e-3 with the KLU solver, the default chgtol, so that the step control sees the small logic nodes, and the trtol of 1 that ngspice sets once XSPICE devices are present; each caps the step at 1 us, so that no step crosses a whole ramp of the clock generator. The block benches bias every OTA from its own `bostra_bias`, as in the circuit, and every bench on `signoff/bostra.toml` simulates the extracted array. How these settings were found, and the reference run that checks them, are in the failures note on whole-circuit numerics (`doc/failures.rst`).

### Model

`bostra/model.py` predicts full conversions from block simulations at the corner and mismatch sample that signoff sets. Its decks (`bostra/blocks.py`) include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so they run the same schematic cells and the same extracted array as every other bench, and one netlist carries one set of mismatch draws:

| deck | what it gives the model |
|---|---|
| core | LINE_L and LINE_H of the bias and core in each of the 14 DEM states (source and swap) at 25, 35 and 45 C, fitted by a quadratic in temperature, from one transient at each temperature that starts from the supply ramp and steps through the states |
| comparator | the comparator's offset at 37 C, where its second stage crosses mid-supply in a dc sweep of the input of a copy with its own bias and the master latch open |
| charge | a transient of the bias, core, extracted array, `bostra_sc`, OTA and clock generator from a supply ramp through three cycles (bits 0, 1, 0) at 37 C and the corner supply; the nominal run adds 25 and 45 C, 1.1 and 1.3 V, and the other chop state at both supplies, solved at reltol 1e-5, each transient a deck of its own, run with the core and comparator decks four ngspice processes at a time; the capacitance of every array unit and of Cint as drawn for the sample |
| noise | `.noise` of the two top plates in phase 1 and of the summing nodes in phase 2, from the conversion rate (30 Hz) to 1 GHz, with Newton started from the settled circuit |

Each cycle moves a charge into Cint, written as a voltage on Cint, `step = gD dVBE - gV VBE + r(bit) + (1 - 2 chop) o`. gD and gV are the D and V block capacitances of the cycle over Cint, the lines are those of the cycle's DEM state at the temperature, r(bit) is what the transient moved beyond those terms, taken with the core deck's lines (top-switch charge, finite gain, and what the array's leakage does to the lines); the nominal run carries it over 25, 37 and 45 C, and a mismatch sample keeps its 37 C value, and o is the charge of the OTA offset at the summing nodes, which the chopper reverses. The bit-true loop (`bostra/schedule.py`, the reference of the logic bench too) runs the schedule of `bostra_ctrl`, and the comparator gives bit 1 while the integrator lies above its offset. The noise is an estimate: the two integrated noise voltages times the top-plate capacitance over Cint give a Gaussian charge that is added in every cycle with a fixed seed for each sample.

A reading is `T = a0 + a1 mu' + a2 mu'^2 + T_trim` with mu' = (CODE - 0.5)/(len - 1). The equation is fitted once to the balance of the nominal typical corner (`python3 -m bostra.model fit`) and kept in `bostra/equation.json`, which names its run. The same equation serves every corner and sample. The figures of inaccuracy_high and inaccuracy_low are the systematic error of the sample: the noise-free balance at each degree from 25 to 45 C through the equation, with T_trim set from the noise-free balance at 37 C. The error of a single reading (reading_error_high and reading_error_low) is that of one conversion with noise at each degree, after a T_trim of 37 C minus the mean reading of 8 conversions at 37 C with noise, and the spread of that trim over noise draws is printed as `trim_noise_c`. supply_shift is the change of the balance, over the BDWA rotation, the seven sources and the swap, between 1.1 and 1.3 V at 37 C with the residue of each supply's transient and the offset removed by both chop states, times the slope of the equation. `make dummy-sweep` repeats a nominal run's charge transient with the dummy top plate's wire load from 40 to 120 fF. `python3 -m bostra.model replay FOLDER` computes the figures again from the block parameters that a run left in its folder. The tests in `tests/test_model.py` check the loop against known answers: ideal blocks give mu' = 15 mu - 9, one block 1% large leaves the residue of a hand calculation, an offset of either sign moves the two halves of a conversion oppositely while the chop cancels it, and a missing or garbled parameter file fails.

### Behavioural view

`benches/logic/bostra_top_behavioural.sv` is a behavioural model of `bostra_top` for the digital simulation of an SoC, with `bostra_ctrl` and without transistors. It is not the product. It has the macro's logic pins, with SEL0..SEL6 as the vector `SEL[6:0]` and no supplies, and takes the die temperature in C from the real input `TEMP`, which defaults to the parameter `TEMPERATURE` (37.0). At every rising edge of CLK it adds the model's charge step of the block modes, the source steering, the swap and the chop that the logic set, after clearing the integrator while RST is high. BIT compares the integrator with the comparator offset `STROBE_DELAY_US` (0.1 us) after each falling edge of CLK, CLKD follows CLK after `CLKD_DELAY_US` (3 us), and a low EN clears the integrator and holds BIT low. Its numbers are the model's nominal line fits, block gains, residues, offset and comparator offset at tt and 1.2 V, in `benches/logic/bostra_top_parameters.svh`, which `python3 -m bostra.behavioural --blocks tests/cases/blocks_tt.json --out benches/logic/bostra_top_parameters.svh` writes from the block parameters of the nominal tt model run of the CI run on 9b87db6. Compile it with `benches/logic` on the include path, for example `iverilog -g2012 -I benches/logic benches/logic/bostra_top_behavioural.sv rtl/bostra_ctrl.sv your_bench.sv`. It leaves out noise, mismatch, the other corners, any dependence on the supply, and the start-up of the bias, so every instance reads as the nominal typical die at 1.2 V.

`tests/test_behavioural.py`, part of `make test`, runs `bostra_ctrl` on the view in Icarus at 30, 37 and 44 C at each of the four lengths (`benches/logic/bostra_loop_tb.sv`) and requires the code, the bit of every cycle and the final integrator state to equal those of the model's loop without noise. It also checks that the parameter file matches what the generator writes, and that a 0.1 C shift, a doubled block gain and a residue of the wrong sign each change the 2048-cycle result.

### Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project, and each must fail a row that passes without it.

| fault | slip | row it fails | seen |
|---|---|---|---|
| strobe_from_wrong_phase | STROBE window gated by PH1 instead of PH1B in `bostra_clkgen` | clkgen_strobe_in_phase1 (-58,983 to -58,634 ns) | CI run on 9b87db6 |
| layout_straps_swapped | two bottom-plate straps of the array drawn onto the neighbouring block | LVS of `signoff/array.toml` (unit areas swapped between blocks A and B) | CI run on 9b87db6 |
| restart_pointer_wrong_bit | after cycle 0 the logic restarts the bit 1 pointer instead of the bit 0 one | logic_bench (51,822 failures) | CI run on 9b87db6 |
| bias_mirror_short | the mirror loads of the bias amplifier drawn short and wide, so the amplifier's offset follows VDDA | supply_shift (0.181 C at ff_hot, against 0.078 C without it) | CI run on 9b87db6 |

### Logic bench and flow

`bostra/schedule.py` is the bit-true reference of the conversion schedule of `bostra_ctrl`, and the model runs its conversions with it. The `logic` bench (`make logic`, or `signoff sim signoff/bostra.toml logic --corner tt`) has it write vectors into the run folder, then runs `benches/logic/bostra_ctrl_tb.sv` in Icarus Verilog. The testbench drives clk and the other inputs in separate steps and compares d, v, sel, swap, int_rst, chop, code and done after every step, three times a cycle, and prints each mismatch and `failures = N`. The vectors cover the four lengths back to back, len sampled at cycle 0 only, bit streams of every density (all zeros and all ones among them), random streams from a fixed seed, en falling in cycle 0, between two edges and mid-conversion, and rst_n falling mid-conversion. A vector file that is missing, truncated or fails its checksum stops the bench. The reset test (`benches/logic/bostra_ctrl_reset_tb.sv`) asserts rst_n with every other input unknown, first with the clock stopped and then running, runs the wait and two conversions, and prints `unknown_outputs = N`, the number of outputs that held an unknown bit at any check.

`flow/run.sh` runs the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform on `rtl/bostra_ctrl.sv` through `finish`, into `build/flow` or the bench's own folder, and commits nothing of its output. It reads the RTL through the slang front end of Yosys and repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a hold margin of 0.1 ns. The clock tree uses clusters of at most 8 sinks and a buffer every 40 um, the routing tracks lie on a 0.48 by 0.42 um grid on Metal1 to Metal5 with a global routing layer adjustment of 0.3, and filler cells without decaps are placed before detailed routing. The constraints (`flow/constraint.sdc`) clock port clk with the 125 us period of CLKD and derate early paths by 0.95 and late paths by 1.05. bit_in arrives 0.8 to 4 us before the falling edge that samples it, the other inputs and the outputs get 20% of the period, and each output drives 10 fF. After routing the script times the routed design once at each corner with its extracted parasitics, and prints `violations` (detailed routing markers, antenna nets, and slew, capacitance and fanout violations at both corners), `setup_slack_ns` and `hold_slack_ns`. The flow's own `make lvs` is not used, because it fails as installed, and the platform's KLayout density markers are not counted (see the failures note on the flow).

### CPU time

Each ngspice process runs on one thread. The times are the wall time of each run in the CI run on 9b87db6, from the first to the last file of its run folder, with eight runs of `signoff/bostra.toml` at once on the eight cores and, for its first minutes, two of `signoff/array.toml` beside them, so they are close to CPU time but above it. A model run starts its decks four at a time (see Model), so its wall time lies below its CPU time. Figures marked CPU were measured one run at a time. The plan's budget is the CPU time it allowed for each run.

| bench | runs | plan budget per run | measured per run |
|---|---|---|---|
| conv | 1 | 20 min | 72.8 min (4,365 s of analysis, 1,083,110 Newton iterations) |
| clip | 3 | 3 min | 14.2 to 14.8 min (two 16-cycle conversions after the kick) |
| power | 1 | 3 min | 10.6 min; 9.0 CPU min for the same deck alone (541 s, copies of its run folder outside signoff on 40df0a6, seven at once) |
| clkgen | 3 | none | 0.4 to 0.7 min |
| array | 30 | 3 min once drawn | 1.2 to 2.6 min |
| array_alone | 30 | 3 min | 0.2 to 0.7 min |
| ota_loop, bias_loop, startup, core, comparator | 3 each | 1 min | 1.3 min or less |
| model | 3 nominal, 60 samples | 90 s nominal, 30 s a sample | 5.5 to 6.2 min nominal (seven or six charge transients of about 100 s each, four decks at a time), 1.3 to 3.3 min a sample; 75 and 81 CPU s a sample at tt (`signoff sim` on 2134278, one run at a time) |
| agree | 3 | 12 min (at most half of conv) | 41.1 to 41.6 min, most of it the 128-cycle transistor conversion |
| logic | 1 | 5 min | 0.1 min |
| flow | 1 | 5 min | 3.6 min |

The whole CI run took 80.4 minutes (95.2 minutes on 7e09128, with conv at 86.2 minutes for the same iterations and the faults at 527 s): 4,371 s for the rows of `signoff/bostra.toml`, which end with the 256-cycle conversion, then 436 s for its planted faults, which signoff runs after the rows, then the tests. The faults had taken 1,311 s in the CI run on 41f9aaa, when each nominal model run of `bias_mirror_short` ran its charge transients one after another. The whole-circuit benches are the long ones. The circuit had about 735 MOS in that run, 393 of them in the drawn array, and their models took most of the time (88% of the analysis of the power deck). The block switch cell has since been redrawn with 9 MOS against 16, which leaves 221 in the array and took a quarter off the analysis time of the power deck (failures note on whole-circuit numerics), and a 16-cycle deck takes about 141,000 Newton iterations with the present settings, which keep the step short through every fast edge of the clock generator. The attempts on the conversion time, the looser step controls among them, are in the failures note on whole-circuit numerics. conv stays above the 20 minutes of the plan and the 40 minutes aimed at, and CI above its 60 minutes, and both stand in `signoff/pending`.

## Documents

- `doc/datasheet.rst`: the reference manual of the IP, with the pins, the code-to-temperature equation and trim, the timing, the electrical characteristics and the curves.
- `doc/design_review.rst`: the review table of the plan, with the fix and the covering bench of each case.
- `doc/linearity.rst`: the model's code and trimmed error from 0 to 70 C at every corner, generated by `make linearity` on d19c7cc (the code leaves 0 at 15 C and reaches 255 at 57 C at every corner, and the error between is at most 0.15 C).
- `doc/*.png`: the datasheet curves, drawn by `make curves` (`bostra/curves.py`) and `make layout-png` from the runs' own output.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: each block's shortest bench at the four crossings of the specification's ranges, generated by `make crossings`.
- `doc/bostra_array_layout.png`: the drawn array, rendered by `make layout-png`.
- `signoff/pending`: every row that is not met yet and every part not built yet.

## References

- M.-K. Law, S. Lu, T. Wu, A. Bermak, P.-I. Mak and R. P. Martins, "A 1.1 uW CMOS Smart Temperature Sensor With an Inaccuracy of +-0.2 C (3 sigma) for Clinical Temperature Monitoring," IEEE Sensors Journal, 2016, Section III (multi-ratio pre-gain and BDWA).
- Y. Park, H. Kim, Y. Ko, Y. Mun, S. Lee, J.-H. Kim and H. Ko, "Low Noise CMOS Temperature Sensor with On-Chip Digital Calibration," Sensors and Materials, 2017.
