Bostra temperature sensor
=========================

Bostra is an on-die temperature sensor for IHP SG13G2. It reads die temperature from 25 to 45 C and returns an 11-bit code once per conversion, of 256 cycles of an 8 kHz clock (32 ms) by default, or of 16, 128 or 2048 cycles (2048 cycles take 256 ms and resolve about 0.026 C rms). After one trim at 37 C a reading is within 0.8 C over that range, at every process corner and over mismatch (model, 3 sigma). The sensor works from 0 to 70 C. Its code covers about 15 to 56 C and clips to 0 or len - 1 beyond (model, ``doc/linearity.rst``).

Two diode-connected npn13G2 groups are biased at a current ratio of 1 to 6 and give VBE and delta-VBE. A first-order incremental converter balances them through a 120-unit cap_cmim array that applies a multi-ratio pre-gain (alpha 18, k1 to k4 of 6, 9, 5 and 10), so that the fraction of ones of a conversion is

    mu' = Q0 / (Q0 - Q1) = 15 mu - 9,    mu = 18 dVBE / (VBE + 18 dVBE)

with Q0 = Cu (108 dVBE - 9 VBE) for a bit 0 and Q1 = Cu (90 dVBE - 10 VBE) for a bit 1. Block-based data weighted averaging rotates the array columns for each bit value, dynamic element matching rotates the seven unit current sources and swaps the two transistors, and the integrator OTA is chopped at the middle of each conversion.

Block diagram
-------------

::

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

The analog macro is ``bostra_top``. The control logic ``bostra_ctrl`` is one synthesisable SystemVerilog module that runs on VDDD and is clocked by CLKD.

Pins
----

.. list-table:: bostra_top
   :header-rows: 1
   :widths: 18 10 10 62

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - analog
     - 1.1 to 1.3 V
   * - VSSA
     - supply
     - analog
     - ground, and the emitter node of the core
   * - CLK
     - input
     - VDDA
     - 8 kHz clock, 50% duty cycle, phase 1 while low and phase 2 while high
   * - EN
     - input
     - VDDA
     - high enables the bias, low turns off the bias and every current that it feeds
   * - SEL0..SEL6
     - input
     - VDDA
     - from ``bostra_ctrl``; high steers unit source i to transistor A, low to B
   * - SWAP
     - input
     - VDDA
     - from ``bostra_ctrl``; high makes B the low-current transistor of the sensing crossbar
   * - RST
     - input
     - VDDA
     - int_rst from ``bostra_ctrl``; shorts both integrating capacitors while PH1 is also high
   * - CHOP
     - input
     - VDDA
     - from ``bostra_ctrl``; swaps the inputs and outputs of the OTA
   * - D0..D23, V0..V23
     - input
     - VDDA
     - block modes from ``bostra_ctrl``: D high puts the block on LINE_H in phase 2, V high on LINE_Z, neither keeps it on LINE_L. Index 0 to 11 are the 9-unit blocks A of columns 0 to 11, 12 to 23 the 1-unit blocks B.
   * - BIT
     - output
     - VDDA
     - comparator decision, to ``bostra_ctrl``; changes once a cycle, early in phase 1
   * - CLKD
     - output
     - VDDA
     - logic clock, CLK delayed by 1 to 5 us

.. list-table:: bostra_ctrl
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLKD from ``bostra_top``
   * - rst_n
     - input
     - asynchronous reset, active low; also clears code
   * - en
     - input
     - low holds the logic in reset; a rise starts the 16-cycle wait
   * - len[1:0]
     - input
     - conversion length: 0 for 256 cycles, 1 for 128, 2 for 16, 3 for 2048; sampled at cycle 0
   * - bit_in
     - input
     - BIT from ``bostra_top``
   * - d[23:0], v[23:0]
     - output
     - block modes, to D0..D23 and V0..V23
   * - sel[6:0], swap
     - output
     - unit source steering and transistor swap, to SEL0..SEL6 and SWAP
   * - int_rst
     - output
     - to RST; high through the wait and cycle 0
   * - chop
     - output
     - to CHOP; rises at cycle len/2
   * - code[10:0]
     - output
     - count of ones of the last complete conversion, 0 to len - 1; held until the next conversion completes or rst_n falls
   * - done
     - output
     - one-cycle pulse that rises with the falling edge of CLKD in cycle len - 1, when code is loaded

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDDA and VDDD
     - 1.1
     - 1.2
     - 1.3
     - V
   * - Die temperature, specified accuracy
     - 25
     -
     - 45
     - C
   * - Die temperature, operation and recovery (code clipped below about 15 C and above about 56 C)
     - 0
     -
     - 70
     - C
   * - CLK frequency
     -
     - 8
     -
     - kHz
   * - CLK duty cycle
     -
     - 50
     -
     - %

Reading the temperature
-----------------------

A conversion of len cycles returns CODE, and the sensor's balance is read as

    mu' = (CODE - 0.5) / (len - 1)

The die temperature follows from one equation, the same at every corner and for every part:

    T = a0 + a1 mu' + a2 mu'^2 + T_trim

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
     - Unit
   * - a0
     - 14.4806
     - C
   * - a1
     - 40.4807
     - C
   * - a2
     - 1.26844
     - C

The coefficients were fitted once to the model's balance at the typical corner without mismatch, from 25 to 45 C (``python3 -m bostra.model fit``, the run is named in ``bostra/equation.json``).

Trim
~~~~

Each part is trimmed once at a known die temperature of 37 C:

1. Hold the die at 37 C and run 8 conversions of 256 cycles.
2. Turn each code into a temperature with the equation above and T_trim = 0.
3. Store T_trim = 37 C minus the mean of the 8 readings.

A reading after the trim is one conversion of 256 cycles. Its error has two parts, which the table below gives apart. The systematic error is what a part reads off the true temperature after the trim, without noise, and it is set by mismatch, process and temperature. The error of a single reading adds the noise and the quantization of one conversion to it, after a trim from 8 conversions with noise. One code is 0.164 C at 37 C. The estimated noise of one conversion is about 0.5 code rms (0.08 C), and the trim averages 8 conversions to keep its own noise at 0.02 to 0.04 C (CI run on 9b87db6). For 16, 128 or 2048 cycles the same equation applies with len - 1 in mu'. The systematic error is the same at every length, because the balance does not depend on it, while the noise and the step of one code fall with the length (see Resolution).

Resolution
~~~~~~~~~~

The resolution is the standard deviation of single readings at 37 C over 100 conversions with the model's noise estimate and without mismatch, so it holds both the noise and the quantization of one conversion. The noise of a first-order incremental conversion falls as the square root of its length and its code step as the length, so the 2048-cycle conversion resolves about a quarter of the 256-cycle noise. Its figure is the row resolution_2048 (at most 0.05 C at every corner).

.. list-table::
   :header-rows: 1

   * - len
     - Conversion time
     - One code at 37 C
     - Resolution, tt
     - Resolution, ss_cold
     - Resolution, ff_hot
   * - 16
     - 2 ms
     - 2.79 C
     - 0.715 C
     - 1.328 C
     - 1.361 C
   * - 128
     - 16 ms
     - 0.330 C
     - 0.144 C
     - 0.159 C
     - 0.154 C
   * - 256
     - 32 ms
     - 0.164 C
     - 0.095 C
     - 0.111 C
     - 0.102 C
   * - 2048
     - 256 ms
     - 0.020 C
     - 0.026 C
     - 0.030 C
     - 0.028 C

The resolutions were computed by ``bostra.model.resolution`` from the nominal block parameters of the three corners of the CI run on 9b87db6 (noise estimates of 1.095, 1.205 and 1.117 mV on Cint in each cycle), the calculation that the model bench now prints as ``resolution_<len>_c``. A 16-cycle reading is set by its code step.

Conversion timing
-----------------

A conversion runs len cycles of CLK (2, 16, 32 or 256 ms for 16, 128, 256 or 2048 cycles at 8 kHz). After rst_n or en rises, ``bostra_ctrl`` holds int_rst for 16 cycles (2 ms) while the bias starts, and then runs conversions back to back. In cycle 0 of each conversion the integrator is reset and the bit is forced to 0. done pulses for one cycle at the falling edge of CLKD in the last cycle, when code is loaded, so the first done comes 16 + len cycles after en rises and the next one len cycles later. code holds until the next conversion completes or rst_n falls, so a reading survives a low en.

.. list-table::
   :header-rows: 1

   * - Time after CLK falls
     - Event
   * - 0
     - TOP leaves the summing node and phase 2 ends, then STROBE fires the comparator
   * - one gap, 52 to 89 ns
     - phase 1: every bottom plate to LINE_L, TOP to VCM
   * - t_d, 2.3 to 3.8 us (CLKD falls)
     - the logic takes BIT and sets the block modes, steering, swap and chop of this cycle
   * - 62.5 us (CLK rises)
     - TOP leaves VCM, phase 1 ends, and one gap later phase 2 moves the charge into Cint
   * - 62.5 us + t_d (CLKD rises)
     - int_rst falls in cycle 0

Electrical characteristics
--------------------------

VDDA = VDDD = 1.1 to 1.3 V. The three corners are tt (1.2 V, 27 C), ss_cold (slow MOS, wcs passives and bipolars, 1.1 V, 0 C) and ff_hot (fast MOS, bcs passives and bipolars, 1.3 V, 70 C). The source column says whether a figure comes from the model, the transistor schematic with the drawn and extracted array, or the extracted array alone, and the run column names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 26 22 8 8 8 6 11 11

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Systematic error, 25 to 45 C, after the trim
     - mean and 3 sigma over 20 mismatch samples, worst corner (ff_hot both sides)
     - -0.136
     - 
     - 0.200
     - C
     - model
     - CI run on 9b87db6
   * - Systematic error without mismatch
     - nominal corners, 25 to 45 C
     - -0.159 (ff_hot)
     - 
     - 0.164 (ff_hot)
     - C
     - model
     - CI run on 9b87db6
   * - Error of a single reading, 25 to 45 C, after the trim
     - one conversion with noise at each degree, trim from 8 conversions with noise; mean and 3 sigma over 20 mismatch samples, worst corner (ff_hot both sides)
     - -0.359
     - 
     - 0.365
     - C
     - model
     - CI run on 9b87db6
   * - Error limit, 3 sigma over mismatch
     - every corner, systematic error and single reading
     - -0.8
     - 
     - 0.8
     - C
     - 
     - the inaccuracy and reading rows
   * - Trim term T_trim
     - 60 mismatch samples; nominal tt, ss_cold, ff_hot
     - -0.72
     - -0.01, 0.57, 0.55
     - 1.20
     - C
     - model
     - CI run on 9b87db6
   * - Noise of the trim (8 conversions)
     - 1 sigma over noise draws, 60 mismatch samples
     - 0.019
     - 
     - 0.042
     - C
     - model
     - CI run on 9b87db6
   * - Shift of the reading with supply, 1.1 to 1.3 V
     - 37 C; tt, ss_cold, ff_hot
     - 
     - 0.020, 0.009
     - 0.078 (ff_hot)
     - C
     - model
     - CI run on 9b87db6
   * - Resolution, one code
     - 256 cycles, 37 C
     - 
     - 0.164
     - 
     - C
     - model
     - equation slope
   * - Noise on Cint in each cycle (estimate)
     - 60 mismatch samples
     - 1.05
     - 
     - 1.27
     - mV rms
     - model
     - CI run on 9b87db6
   * - Noise of one conversion
     - 256 cycles, 37 C, tt (estimate)
     - 
     - 0.49
     - 
     - code rms
     - model
     - model run A, tt
   * - Code of one conversion against its sampled lines
     - 256 cycles, 37 C, tt
     - 
     - 0.115
     - 2 (limit)
     - LSB
     - schematic, extracted array
     - CI run on 9b87db6
   * - mu' of a 128-cycle conversion, transistors against model
     - 37 C, every corner
     - 
     - 0
     - 0.01 (limit)
     - 
     - schematic, extracted array, model
     - CI run on 9b87db6
   * - Fine mu' of the same conversion against the model's balance
     - 37 C, every corner
     - 
     - 0.00012 to 0.00022
     - 0.0025 (limit)
     - 
     - schematic, extracted array, model
     - CI run on 9b87db6
   * - Conversion time
     - 256 cycles, 8 kHz
     - 
     - 32
     - 
     - ms
     - 
     - 
   * - Start-up wait before the first cycle 0
     - after rst_n or en rises
     - 
     - 2
     - 
     - ms
     - logic
     - 
   * - Analog supply power
     - converting, tt, 1.2 V, 27 C
     - 
     - 1.18
     - 3 (limit)
     - uW
     - schematic, extracted array
     - CI run on 9b87db6
   * - Bias start-up to 1% of final current
     - 100 us supply ramp
     - 0.079
     - 
     - 0.100
     - ms
     - schematic
     - CI run on 9b87db6
   * - VBE and delta-VBE of the core
     - tt, 37 C
     - 
     - 504.71, 49.10
     - 
     - mV
     - schematic
     - CI run on 9b87db6
   * - OTA dc gain
     - integrator load
     - 81.7
     - 
     - 83.6
     - dB
     - schematic
     - CI run on 9b87db6
   * - OTA and CMFB phase margin, worst integrator phase
     - 
     - 76.3
     - 
     - 83.6
     - deg
     - schematic
     - CI run on 9b87db6
   * - Ratio error of the array over a BDWA cycle (delta-VBE to VBE charge of each bit value against 108:9 and 90:10, the worse of the two)
     - 10 mismatch samples at each corner
     - 
     - 
     - 0.027
     - %
     - extracted array
     - CI run on 9b87db6
   * - Ratio error of the array alone over a BDWA cycle, the same ratios, TOP on one integrating capacitor
     - 10 mismatch samples at each corner
     - 
     - 
     - 0.029
     - %
     - extracted array alone
     - CI run on 9b87db6
   * - Non-overlap gap of the phases
     - 
     - 52.1
     - 
     - 89.0
     - ns
     - schematic
     - CI run on 9b87db6
   * - Logic clock delay t_d
     - CLKD after CLK
     - 2.31
     - 
     - 3.77
     - us
     - schematic
     - CI run on 9b87db6
   * - Drawn area of the array and its switches
     - 
     - 
     - 322.9 x 96.0
     - 
     - um
     - layout
     - make layout

The figures named CI run on 9b87db6 come from that run of ``.ci/run`` on a clean clone (20 model samples at each corner, the agree runs, and every transistor bench at its corners). Model run A is ``signoff sim signoff/bostra.toml model --corner tt,ss_cold,ff_hot --samples 3`` on 148d70d, with the figures computed again under the committed equation (``python3 -m bostra.model replay``); its noise figure comes from 300 conversions of its tt run with noise, at an estimate of about 1.0 to 1.1 mV on Cint in each cycle, where the CI run reads 1.095 mV at tt without mismatch.

Noise budget
------------

The noise of a cycle is an estimate from two .noise solves of the integrator, across the top plates in phase 1 and across the summing nodes in phase 2, from 30 Hz to 1 GHz. ngspice gives each noise source of both solves, and the budget groups them and scales them to volts on Cint as the model does (1-sigma per cycle, the root sum of squares over both phases):

.. list-table::
   :header-rows: 1

   * - Contributor
     - tt
     - ss_cold
     - ff_hot
     - Share at tt
   * - OTA
     - 703 uV
     - 767 uV
     - 750 uV
     - 41%
   * - top plate switches of bostra_sc
     - 646 uV
     - 671 uV
     - 649 uV
     - 35%
   * - input and output choppers
     - 394 uV
     - 528 uV
     - 348 uV
     - 13%
   * - core lines (bipolar core and its sources)
     - 237 uV
     - 240 uV
     - 239 uV
     - 5%
   * - array switches (kT/C of the array)
     - 235 uV
     - 236 uV
     - 252 uV
     - 5%
   * - bias
     - 147 uV
     - 145 uV
     - 150 uV
     - 2%
   * - reset switches and dc path of Cint (kT/C of Cint)
     - 5 uV
     - 6 uV
     - 5 uV
     - below 0.1%
   * - total
     - 1095 uV
     - 1205 uV
     - 1117 uV
     - 

The budget comes from the noise decks of the nominal runs of the CI run on 9b87db6, solved again with the per-source output on d55fef9 with the changes of this release in the working tree, and the model bench prints it as ``noise_<group>_uv``. A seeded transient check at tt (``make noise-check``) found the estimate pessimistic: the switches' noise at the summing nodes in phase 2 hardly reaches Cint, which takes about a quarter of the variance at tt away (failures note on the noise estimate). The reading, trim and resolution figures use the .noise estimate.

Supply current and figure of merit
----------------------------------

The analog supply current of each block while converting, at tt, 1.2 V and 27 C, is measured in the whole circuit through a 1 ohm meter in the VDDA branch of each block (``signoff sim benches/datasheet.toml power_blocks --corner tt``, ``make power-blocks``, on d55fef9 with the changes of this release in the working tree, 16-cycle conversion):

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Share
   * - bostra_core (seven 45 nA unit sources, cascodes, crossbar)
     - 315.6 nA
     - 32%
   * - bostra_ota
     - 290.1 nA
     - 30%
   * - bostra_bias (PTAT reference, replicas, VCM follower)
     - 169.6 nA
     - 17%
   * - bostra_comparator
     - 122.5 nA
     - 13%
   * - bostra_clkgen
     - 77.9 nA
     - 8%
   * - bostra_array and bostra_sc (switch drivers and leakage)
     - 1.4 nA
     - 0.1%
   * - total (VDDA)
     - 977.2 nA, 1.173 uW
     - 

The energy of a conversion is the analog power times its length, and the resolution figure of merit is that energy times the square of the resolution (the 1-sigma spread of single readings, section Resolution, tt):

.. list-table::
   :header-rows: 1

   * - Design
     - Power
     - Conversion time
     - Energy
     - Resolution
     - Figure of merit
   * - Bostra, 256 cycles
     - 1.17 uW
     - 32 ms
     - 37.5 nJ
     - 0.095 C
     - 337 pJ K^2
   * - Bostra, 2048 cycles
     - 1.17 uW
     - 256 ms
     - 300 nJ
     - 0.026 C
     - 204 pJ K^2
   * - the sensor with multi-ratio pre-gain and BDWA (Law et al., Section VI, Table III)
     - 1.1 uW
     - 0.5 s (2 samples a second)
     - 550 nJ
     - 0.01 C
     - 55 pJ K^2

The published sensor is 3.7 times better at 2048 cycles. It spends about twice the energy of a 2048-cycle conversion and reaches a resolution 2.6 times finer, so the gap lies in the noise per cycle rather than in the power. To close it at 2048 cycles the noise variance per cycle must fall 3.7 times. The OTA and the top plate switches hold three quarters of it, so both must fall: the OTA's input pair and load noise through a larger current or larger devices, and the top switches' kT/C through larger top plate and integrating capacitors. The current of the OTA is 30% of the supply, so an OTA at twice the current alone would cost more energy than it saves in noise. Its resolution is the figure of its comparison table, and whether it is a 1-sigma figure is not stated there.

Curves
------

.. figure:: model_error.png

   Error after the trim against temperature at each corner (model): the systematic error as its mean and 3-sigma band over 20 mismatch samples and, dashed, without mismatch; the error of a single reading, with noise, as the envelope of its mean and 3 sigma (dotted).

.. figure:: code_temperature.png

   Code of a 256-cycle conversion against temperature, model and transistor points.

.. figure:: ota_loop_gain.png

   Differential loop gain of the OTA in the reset, phase 1 and phase 2 configurations (transistors).

.. figure:: bias_startup.png

   Unit current of the bias from a 100 us supply ramp (transistors).

.. figure:: bostra_array_layout.png

   Layout of the capacitor array and its block switches.

The curves are drawn by ``make curves`` (``bostra/curves.py``) from run folders, and the layout by ``make layout-png``. ``make curves`` with the run folders of the CI run on 9b87db6 (``CURVE_RUNS`` set to its ``build/signoff/bostra/spec``) draws the four committed curves byte for byte: the model curves from its 20 samples and nominal run at each corner, the code curve from its agree runs and its 256-cycle conversion, and the loop gain and start-up curves from its ``ota_loop`` and ``startup`` runs at the three corners.
