Harvest pump datasheet
======================

The harvest pump is a regulated two-range Dickson charge pump in SKY130. It lifts a 0.55 to 0.65 V
photovoltaic or thermoelectric input to a 1.25 V always-on rail and sources up to 1.5 uA, from 0 to
70 C, with no trim. Two interleaved chains of nine diode-connected nfet_01v8_lvt stages on stacked
MIM capacitors (a cap_mim_m3_2 on every cap_mim_m3_1 unit) are driven by a current-starved ring, a
cross-coupled NOR phase generator and tapered lvt drivers, all supplied from the input. A
five-transistor comparator supplied from the output stops the ring while the output is above the
1.25 V reference. The range pin selects a trickle mode (100 kHz clock, 0.15 uA) or a high-current
mode (1 MHz clock, 1.5 uA).

.. code-block:: text

    ibias_osc  range                                           vref  ibias_cmp  range
        |        |                                               |       |        |
        v        v                                               v       v        v
    +----------------+ clk +------------+ a1 +------------+ phi1 +--------------+
    | ring_osc       |---->| nonoverlap |--->| clk_driver |----->| pump_array   |
    | starved ring,  | vbn | cross-     | a2 +------------+ phi2 | chains A, B  |--+--> vout
    | toggle stage,  |---->| coupled NOR|--->| clk_driver |----->| 9 stages     |  |
    | stop latch     |  |  +------------+    +-----^------+      +--------------+  |
    +----------------+  |                          | nw                 ^ vin      |
        ^ stop          +--> driver_well ----------+ (range, leakage sensor)       |
        |                        all supplied from vin                             |
        +----------------------- comparator (5T, supplied from vout) <-------------+

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - vin
     - supply
     - 0.55 to 0.65 V
     - harvester input, feeds the clock chain and the first stages
   * - vss
     - ground
     - 0 V
     - substrate and ground
   * - vout
     - output
     - 1.25 V regulated
     - always-on rail, up to 1.5 uA
   * - range
     - input
     - 0, or vin to 1.3 V, static
     - high selects the 1 MHz high-current mode
   * - vref
     - input
     - 1.25 V
     - reference of the comparator
   * - ibias_osc
     - input
     - 25 nA into the pin
     - bias of the ring and the phase generator's delays
   * - ibias_cmp
     - input
     - 10 nA into the pin
     - bias of the comparator

Operating conditions
--------------------

- Input 0.55 to 0.65 V, 0 to 70 C, no trim.
- The IP is signed off at the kit's tt, ss and ff process corners only. At the kit's sf corner (slow
  nMOS, fast pMOS), at 0 C and at 27 C, the comparator reads stop while the output is below vref, so
  the IP fails to regulate and fails to start from a discharged output.
- The input needs a reservoir: every figure below was taken with the harvester modelled as a source
  behind 10 ohm and 10 nF at the vin pin. The pump draws its input charge in packets at each phase
  edge, and the reservoir holds vin within 1 mV of its source at 1.5 uA (row ``vin_droop``: at
  least 0.549 V at 0.55 V).
- The bench biases (25 nA for the clock chain, 10 nA for the comparator) are sourced from vin, so
  every input-current and efficiency figure includes them.
- The output carries 100 pF in every figure below.
- The IP has no synthesised logic. Every gate runs from the 0.55 V input, below every Liberty corner
  of the kit's standard cells, so the stop latch, the ring's gating and the phase generator are
  transistor cells, simulated with the rest of the IP.

Electrical characteristics
--------------------------

Figures come from ``signoff run signoff/pump.toml`` in one clean-clone run of ``.ci/run`` on
commit 160153f, unless named otherwise. The
clock chain and the comparator are simulated from their schematics with estimated wire loads, and
the pump array from the netlist of its drawn layout (Magic extraction, capacitance only, with each
p-well's junction to the deep n-well at the kit diode's value, and the deep n-well held at vout
through its 51 kohm resistor with 15 pF of its own). Regulation figures are the worst
over the last 50 of 100 clock cycles after a preset output 2 mV below vref. Corners: tt (27 C,
0.60 V), ss_cold (0 C, 0.55 V, res and cap low) and ff_hot (70 C, 0.65 V, res and cap high); a
figure at 0.55 V runs at that input at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Output, mean
     - high range, corner input, 1.5 uA
     - 1.265
     - 1.249
     - 1.265
     - V
   * - Output, lowest
     - high range, 0.55 V, 1.5 uA
     - 1.228
     - 1.224
     - 1.225
     - V
   * - Output ripple, peak to peak
     - high range, 0.55 V, 1.5 uA
     - 67
     - 42
     - 78
     - mV
   * - Dead-time dip
     - high range, 0.55 V, 1.5 uA
     - 4.10
     - 4.51
     - 4.02
     - mV
   * - Output, lowest
     - low range, 0.55 V, 0.15 uA
     - 1.239
     - 1.240
     - 1.234
     - V
   * - Output ripple, peak to peak
     - low range, 0.55 V, 0.15 uA
     - 37
     - 23
     - 55
     - mV
   * - Dead-time dip
     - low range, 0.55 V, 0.15 uA
     - 3.24
     - 3.74
     - 2.54
     - mV
   * - Output, highest
     - high range, 0.65 V, unloaded
     - 1.326
     - 1.295
     - 1.318
     - V
   * - Output current at 1.2 V
     - high range, 0.55 V, output held
     - 6.82
     - 2.80
     - 12.66
     - uA
   * - Output current at 1.2 V
     - low range, 0.55 V, output held
     - 1.22
     - 0.716
     - 2.04
     - uA
   * - Efficiency
     - high range, 0.55 V, 1.5 uA
     - 17.4
     - 13.3
     - 13.3
     - %
   * - Input current
     - high range, 0.55 V, 1.5 uA
     - 20.1
     - 25.6
     - 26.1
     - uA
   * - Input current
     - low range, 0.55 V, unloaded, regulated
     - 0.244
     - 0.225
     - 0.968
     - uA
   * - Input current, stopped chain
     - high range (low range), corner input
     - 0.37 (0.11)
     - 0.25 (0.047)
     - 9.23 (0.73)
     - uA
   * - Start-up to 1.1 V
     - high range, 0.55 V, 1.5 uA, from 0 V
     - 30.6
     - 70.9
     - 18.1
     - us
   * - Clock frequency
     - high range
     - 1183
     - 1057
     - 1098
     - kHz
   * - Clock frequency
     - low range
     - 111.3
     - 111.9
     - 104.9
     - kHz
   * - Clock duty
     - high range (low range)
     - 49.9 (50.0)
     - 48.7 (49.9)
     - 50.2 (50.0)
     - %
   * - Comparator trip
     - high range (low range)
     - 1.2496 (1.2505)
     - 1.2500 (1.2508)
     - 1.2496 (1.2486)
     - V
   * - Comparator current from vout
     - high range, stop high (low)
     - 45.0 (36.3)
     - 38.2 (30.2)
     - 48.5 (39.6)
     - nA
   * - Comparator current from vout
     - low range, stop high (low)
     - 17.4 (12.8)
     - 16.8 (12.4)
     - 19.0 (14.4)
     - nA
   * - Comparator offset, mean and 3 sigma
     - 30 samples, high range (low range)
     - -6.98 to 8.11 (-6.39 to 9.12)
     - not run
     - not run
     - mV
   * - Area, pump array
     - drawn, bounding box
     - 247,192
     -
     -
     - um2

The stopped-chain input current is the ``chain_leak`` bench's sum of its supply feeds after 105 us
stopped, at the corner's input; at ff_hot in high range the frozen-low driver's pull-up leaks
7.6 uA, and in low range the drivers' well is at vout there. The comparator offset ran at tt only, where the row asks for it. The dead-time dip
is the fall of vout from the instant the falling plate leaves 90 % of vin to its lowest point
within the dead time and 30 ns after, worst over the last 50 cycles. The area is that of the drawn pump array
alone; the clock chain and the comparator are not drawn.

Idle budget at ff_hot
---------------------

The low-range idle row (``lo_idle_all``, at most 1.2 uA at 0.55 V, unloaded and regulated) is
tightest at ff, 70 C, where lvt leakage is highest. The stopped chain's lines come from
``signoff sim signoff/pump.toml chain_leak cmp_trip --corner ff_hot --at vdd=0.55 --samples 0`` on
commit 9e5b4bd, after 105 us stopped, each block on its own supply feed. Current taken from vout is
referred to the input with the regulation figures' gain of ten input coulombs for each output
coulomb.

.. list-table::
   :header-rows: 1

   * - Line
     - Low range (nA)
     - High range (nA)
   * - halted ring with its bias mirror
     - 193
     - 487
   * - phase generator
     - 183
     - 138
   * - driver with its plate frozen low (pull-up leakage)
     - 171
     - 6890
   * - driver with its plate frozen high (pull-down and predriver leakage)
     - 30
     - 876
   * - well cell, from vin
     - 2.7
     - 4.6
   * - stopped chain from vin, sum
     - 581
     - 8395
   * - comparator, 19.0 nA from vout with stop high, referred to the input
     - 190
     - 
   * - well cell, 2.1 nA from vout, referred to the input
     - 21
     - 
   * - budget without restarts
     - 792
     - 
   * - measured, regulated and unloaded (row ``lo_idle_all``, clean-clone run)
     - 968
     - 

The difference between the measured idle current and the budget is what the restarts cost beyond
replacing the output's leakage: the clock chain running for a packet and the charge each restart
takes from the pin. In the clean-clone run the pump restarted every 330 to 350 us, twice within the
row's last 50 low-range cycles (500 us), and drew 113.0 pC from the pin in the first period of each
restart, most of it the packet that refills vout. The row's window holds one or two restarts,
depending on their phase. No charge is taken from vout at a stop. The drivers' well takes about 7 pC from vout once, at a
change to low range (a probe run at ff_hot outside sign-off).

In high range the drivers' well stays at vin, so the frozen-low pull-up leaks 6.9 uA at ff_hot and
0.55 V; no row bounds the high-range idle current.

Plots
-----

.. image:: plots/regulation.png

.. image:: plots/startup.png

.. image:: plots/efficiency.png

.. image:: plots/pump_array.png

Regulation and start-up are drawn by ``doc/plots/regulation.py`` and ``doc/plots/startup.py``
from the runs of ``signoff run signoff/pump.toml``. The efficiency against load current is drawn by
``doc/plots/efficiency.py`` from the load sweep of ``make plots`` (tt, 0.55 V, high range, 100
cycles at each load), and the layout by ``doc/plots/layout.py`` from the GDS of ``make layout``.

Model
-----

``model/harvest_pump.sv`` is a real-number model of the pump after "Toward a Minimum-Operating-Voltage
Design of DC-DC Charge Pump Circuits for Energy Harvesting" (Tokuda and Tanzawa), equations (2) to
(6), with n V_T for the MOS diode's V_T, the measured plate swing for V_DD at the plates, the
measured conduction share D of each half period in the drive term of V_TH,eff, and the comparator's
current taken from the output. It runs in Icarus Verilog and reads its 13 parameters from a file.

The model bench (``model/model_bench.py``, decks in ``benches/model/``) takes the parameters from
block runs at the same corner and compares the model with the transistors:

- clock run: ring, phase generator and drivers on the drawn array with vout held at 1.2 V, for the
  frequency, plate swing, conduction share and the clock chain's own current;
- stage run: a middle stage of the chain (three stage diodes with their well switches and p-well
  capacitance, the drawn array's stage capacitors and wiring loads) on the recorded plates, for
  I_S and n fitted over the conduction range and for alpha_T from the charge balance of its two
  nodes, once with the middle diode conducting in each half period;
- comparator run: the comparator's current from a held vout of 1.2 V;
- held run: the whole IP, extracted array included, with the stage ladder preset and vout held at
  1.2 V, mean of cycles 80 to 100 (rows ``model_hi`` and ``model_lo``);
- start run: the same from a start with every node at 0 V, the input stepped up in 1 us and vout
  led up to 1.2 V over 70 periods, then held, mean of cycles 150 to 300 (rows ``model_start_hi`` and
  ``model_start_lo``).

Agreement at vout = 1.2 V and 0.55 V in, from the model runs of the clean-clone run of ``.ci/run``
on commit 160153f (the sign-off rows):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - output current, high range, model / transistors (uA)
     - 6.741 / 6.878
     - 2.393 / 2.606
     - 12.83 / 12.83
     - model, extracted array
   * - error, high range (row ``model_hi``, at most 10 %)
     - 1.99 %
     - 8.17 %
     - 0.02 %
     - 
   * - output current, low range, model / transistors (uA)
     - 1.223 / 1.220
     - 0.678 / 0.710
     - 2.003 / 2.022
     - model, extracted array
   * - error, low range (row ``model_lo``, at most 10 %)
     - 0.28 %
     - 4.42 %
     - 0.92 %
     - 
   * - output current after a start from 0 V, high range, model / transistors (uA)
     - 6.741 / 6.823
     - 2.393 / 2.589
     - 12.83 / 12.80
     - model, extracted array
   * - error, high range (row ``model_start_hi``, at most 10 %)
     - 1.19 %
     - 7.58 %
     - 0.19 %
     - 
   * - output current after a start from 0 V, low range, model / transistors (uA)
     - 1.223 / 1.214
     - 0.678 / 0.707
     - 2.003 / 2.014
     - model, extracted array
   * - error, low range (row ``model_start_lo``, at most 10 %)
     - 0.72 %
     - 4.00 %
     - 0.55 %
     - 
   * - input current, high range, model / transistors (uA)
     - 96.1 / 89.0
     - 49.3 / 45.3
     - 164 / 156
     - model, extracted array
   * - input current, low range, model / transistors (uA)
     - 14.6 / 13.9
     - 9.23 / 9.05
     - 22.8 / 22.4
     - model, extracted array
   * - V_TH,eff high (low) range (V)
     - 0.281 (0.199)
     - 0.325 (0.256)
     - 0.215 (0.125)
     - model
   * - alpha_T high (low) range
     - 0.102 (0.090)
     - 0.114 (0.114)
     - 0.091 (0.092)
     - stage run
   * - slope factor n high (low) range
     - 1.29 (1.23)
     - 1.05 (1.22)
     - 1.28 (1.21)
     - stage run
   * - conduction share D high (low) range
     - 0.893 (0.990)
     - 0.862 (0.985)
     - 0.932 (0.994)
     - clock run
   * - comparator current from vout, high (low) range (nA)
     - 34.6 (12.7)
     - 30.2 (12.4)
     - 38.7 (14.4)
     - schematic

With the toggle stage both half periods are alike at every corner, and the model's one diode
stands for both. At ss_cold the model still reads 8.2 % low in high range: there the p-well of a
middle diode lags its cathode by up to 0.11 V while it conducts, which steepens the diode's
switching characteristic (n of 1.05), and the model has no term for that lag. The first diode's
p-well is held at its source by a switch gated from the chain's second node, so the transistors
give the same current from the stage preset and after a start from 0 V (2.606 and 2.589 uA at
ss_cold).

The stretch figure, the model's regulated output in low range at 0.45 V in with 0.15 uA (parameters
from the same block runs at 0.45 V, tt), is 1.244 V worst over the last 50 of 400 cycles in the
clean-clone run. In that run the model's output current at a held 1.2 V is 2.7 % from the
transistors'. Below the specified input range
the bench runs the low range alone. The model's regulation is an ideal bang-bang loop on 100 pF with
no comparator offset or delay, so this figure carries neither.

.. image:: plots/iout.png

The output current against the held vout is drawn by ``doc/plots/iout.py`` from the model runs of
``make plots``. Above vref the transistors' loop stops the pump, so the plot ends at 1.2 V.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the only noise
figure is an estimate from ``.noise``. The comparator bench ``cmp_noise`` holds vout at the 5T's
balanced point, finds the comparator's own bandwidth as the -3 dB point of the gain from vout to
the 5T output in an AC run, and integrates the input-referred noise from 1 Hz to that point, with
the sparse solver (KLU stops ``.noise`` in this ngspice). The figures below are from ``signoff sim
signoff/pump.toml cmp_noise --corner C --samples 0 --at high_range=R``, run before the sign-off
run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Bandwidth (kHz)
     - Input-referred noise (uV rms)
   * - tt
     - high
     - 103.0
     - 129.7
   * - tt
     - low
     - 42.0
     - 134.2
   * - ss_cold
     - high
     - 107.4
     - 126.7
   * - ss_cold
     - low
     - 33.2
     - 109.2
   * - ff_hot
     - high
     - 116.6
     - 155.5
   * - ff_hot
     - low
     - 54.2
     - 173.1

Flicker noise dominates (about 7 uV per root Hz at 1 Hz), so the figure depends on the 1 Hz lower
limit. As an estimate of the trip's spread it is under 0.2 mV rms, small against the 3 sigma
offset of about 9 mV and the 4 to 5 mV dead-time dip.
