# Harvest pump

A regulated two-range Dickson charge pump in SKY130. It lifts a 0.55 to 0.65 V photovoltaic or
thermoelectric input to a 1.25 V always-on rail and sources up to 1.5 uA, from 0 to 70 C, with no trim.
The range pin selects a trickle mode (100 kHz clock, 0.15 uA) or a high-current mode (1 MHz clock,
1.5 uA). The clock chain runs from the input and the comparator from the output. The pump is two
interleaved chains of nine diode-connected nfet_01v8_lvt stages on cap_mim_m3_1, with a cap_mim_m3_2
stacked on every unit, each diode in its own p-well with the well switched to its source, all inside
one deep n-well held at the output through a poly resistor.

```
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
```

## Results

Figures below come from `signoff run signoff/pump.toml` in one clean-clone run of `.ci/run` on
commit 160153f (1 h 24 min on 8 cores; the commits after it change documents, and the order of the
layout script with the same extracted netlist), and from
`signoff run signoff/pump_array.toml` in the same run. The clock chain and the comparator are
simulated as schematics with estimated wire loads, and the pump array from its drawn layout (Magic
extraction, capacitance only). A figure marked *open* misses its limit and is listed in
`signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ: mean output, high range, 1.5 uA | 1.2 to 1.4 V | 1.265 V | tt | met |
| function: the same at every corner | 1.2 to 1.4 V | 1.249 V | ss_cold | met |
| hi_load_vout: worst output, high range, 0.55 V, 1.5 uA | at least 1.2 V | 1.224 V | ss_cold | met |
| lo_load_vout: worst output, low range, 0.55 V, 0.15 uA | at least 1.2 V | 1.234 V | ff_hot | met |
| hi_noload_vmax: worst output, high range, 0.65 V, unloaded | at most 1.4 V | 1.326 V | tt | met |
| hi_efficiency: high range, 0.55 V, 1.5 uA, extracted array | at least 15 % | 17.4 % | tt | met |
| lo_idle_current: low range, 0.55 V, unloaded, bias included | at most 1.2 uA | 0.244 uA | tt | met |
| hi_startup: to 1.1 V from a discharged output | at most 100 us | 70.9 us | ss_cold | met |
| hi_load_vout_mismatch: 10 samples | at least 1.2 V | 1.222 V | tt | met |
| model_hi: model against transistors, high range, 1.2 V held | at most 10 % | 8.17 % | ss_cold | met |
| model_lo: the same, low range | at most 10 % | 4.42 % | ss_cold | met |
| lo_045_vout (stretch): model, low range, 0.45 V, 0.15 uA | at least 1.2 V | 1.244 V | tt | stretch, met |

The project's own rows, in the same runs:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| hi_load_margin, lo_load_margin: worst output at full load | at least 1.22 V | 1.224 V, 1.234 V | ss_cold, ff_hot | met |
| dead_time_dip_hi, dead_time_dip_lo: fall of vout over a dead time | at most 6 mV | 4.51 mV, 3.74 mV | ss_cold | met |
| cmp_toggles_hi, cmp_toggles_lo: edges of stop at each crossing of vref | at most 1 | 1, 1 | every corner | met |
| lo_idle_all: low range, 0.55 V, unloaded, regulated, every corner | at most 1.2 uA | 0.968 uA | ff_hot | met |
| ring_duty: clk high over the period | 45 to 55 % | 48.7 to 50.2 % | ss_cold, ff_hot | met |
| frozen_state: stopped chain after 105 us, both ranges | 1 | 1 | every corner | met |
| hi_load_mismatch_cold: 5 samples | at least 1.2 V | 1.218 V | ss_cold | met |
| loop_stop_hi, loop_release_hi: crossing of vref to the pump's turn | at most 1.0 us | 2.67 us, 2.23 us | ss_cold | *open* |
| loop_stop_lo, loop_release_lo | at most 10 us | 4.24 us (tt), 6.76 us (ff_hot) | | met |
| startup_margin | at most 85 us | 70.9 us | ss_cold | met |
| efficiency_margin, extracted array | at least 16 % | 17.4 % | tt | met |
| settling: cycles 50 to 75 against 75 to 100 | at most 10 mV | 0.62 mV | ss_cold | met |
| hi_load_settled: 400 cycles | at least 1.2 V | 1.224 V | ss_cold | met |
| overshoot_peak, overshoot_restarts: 1100 unloaded cycles | at most 1.4 V, at least 3 | 1.332 V, 4 | ff_hot | met |
| well_forward: largest forward bias of a p-well, kit junctions | -1.4 to 0.4 V | 0.339 V | ss_cold | met |
| pump_current_hi, pump_current_lo: output held at 1.2 V, 0.55 V | at least 2.5 uA, 0.22 uA | 2.80 uA, 0.716 uA | ss_cold | met |
| model_start_hi, model_start_lo: model against transistors, 1.2 V held after a start from 0 V | at most 10 % | 7.58 %, 4.00 % | ss_cold | met |
| ring_freq_hi, ring_freq_lo, ring_ratio | 950 to 1250 kHz, 95 to 125 kHz, 9 to 11 | 1057 to 1183 kHz, 104.9 to 111.9 kHz, 9.45 to 10.63 | | met |
| plate_gap, dead_time_max, phase_overlap: at the plates | at least 10 ns, at most 100 ns, 0 | 34.8 ns (ff_hot), 65.9 ns (ss_cold), 0 | | met |
| stop_edges, stop_runts, release_runts | at most 1, 0, 0 | 1, 0, 0 | ss_cold | met |
| driver_ratio, driver_ratio_cold: against ideal edges | at least 97 %, 90 % | 98.3 %, 91.0 % (80 cycles) | tt, ss_cold | met |
| driver_charge | at most 7.5 pC | 5.76 pC | tt | met |
| chain_leakage: stopped drivers | at most 0.1 uA | 0.055 uA | tt | met |
| cmp_trip_level, cmp_stop_low | 1.24 to 1.26 V, at most 0.2 V | 1.2486 to 1.2508 V, 0.130 V | | met |
| cmp_current_hi, cmp_current_lo (both output states) | at most 50 nA, 20 nA | 48.5 nA, 19.0 nA | ff_hot | met |
| cmp_delay_hi, cmp_release_hi: 50 mV step | at most 0.3 us | 1.14 us (ss_cold), 1.15 us (ff_hot) | | *open* |
| cmp_delay_lo, cmp_release_lo | at most 3 us | 2.49 us, 2.82 us | ss_cold, ff_hot | met |
| cmp_ramp_*: 15 mV/us and 1.5 mV/us ramps | at most 0.4 us, 4 us | 1.63 us, 5.95 us | ff_hot | *open* |
| cmp_offset: 3 sigma of 30 samples | at most 10 mV | 7.8 mV | tt, low range | met |
| stage_alpha_t, stage_reverse_current | at most 0.05, 30 nA | 0.042 (ss_cold), 10.1 nA (ff_hot) | | met |
| array_current: drawn array alone, 1.2 V | at least 2.0 uA | 2.31 uA | ss_cold | met |
| array_area: drawn array alone | at most 250,000 um2 | 247,192 um2 | | met |

The model agrees with the transistors within 8.2 % at every corner in both ranges, whether the
held output is reached from the stage preset or from a start at 0 V. The first diode's well switch
takes its gate from the chain's second node, so the first p-wells settle within tens of periods
from any start. The ring runs at twice the clock
rate into a toggle stage, so the clock's duty is within 1.4 points of 50 % at every corner. In
low range the drivers' shared n-well goes to vout where they leak, and the low-range idle current
is within the 1.2 uA limit at every corner; the budget is written line by line in
`doc/datasheet.rst`. The comparator still misses its delay rows by a factor of three to four, and
the loop delay follows; four design rounds and the gm-limited analysis are in `doc/failures.rst`.
The array's area row holds the drawn array alone, so the clock chain, the well cell and the
comparator, which are not drawn, will take the IP past its 0.25 mm2 budget.

Figures that carry no row, from the same run (`chain_leak` and `ring` benches, corner input):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| idle input current, stopped chain, high range (low range) | 0.37 (0.11) uA | 0.25 (0.047) uA | 9.23 (0.73) uA |
| halted ring alone, high range (low range) | 283 (27) nA | 222 (22) nA | 479 (191) nA |
| ring input current while running, high (low) range | 0.96 (0.12) uA | 0.72 (0.095) uA | 1.38 (0.36) uA |
| drivers' well in low range | at vin | at vin | at vout |

In high range the drivers' well stays at vin, so at ff_hot the frozen-low pull-up still leaks
7.6 uA; no row bounds the high-range idle current. The halted ring still draws its bias mirror's
current, which is listed in `signoff/pending`.
The crossings of the specification's ranges are recorded in `doc/crossings.rst`.

![Regulation at 0.55 V, 1.5 uA](doc/plots/regulation.png)

![Output current against held vout, model and transistors](doc/plots/iout.png)

![Pump array layout](doc/plots/pump_array.png)

The regulation plot is drawn by `doc/plots/regulation.py` from the regulation runs of the
clean-clone run on commit 160153f, the output current against vout by `doc/plots/iout.py` from the
model runs of `make plots` on an earlier tree (before the toggle stage, the drivers' well cell and
the first diode's well switch, not redrawn since), and the layout by `doc/plots/layout.py` from the GDS that `make layout` builds.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vin | supply | 0.55 to 0.65 V | harvester input, feeds the clock chain and the first stages |
| vss | ground | 0 V | substrate and ground |
| vout | output | 1.25 V regulated | always-on rail, up to 1.5 uA |
| range | input | 0, or vin to 1.3 V, static | 1 selects the 1 MHz high-current mode |
| vref | input | 1.25 V | bench reference of the comparator |
| ibias_osc | input | 25 nA into the pin | bench bias of the ring and the dead-time delays |
| ibias_cmp | input | 10 nA into the pin | bench bias of the comparator |

The bench biases are sourced from vin, so every input-current and efficiency figure includes them.
Every bench feeds vin from its source through 10 ohm with a 10 nF reservoir at the pin, which is the
reservoir the IP needs.

## Design

- **Pump.** Nine stages of 43.2 pF (21.6 pF in each chain, six 30 um units, each a cap_mim_m3_2
  stacked on a cap_mim_m3_1) and 740 um of diode a chain, from the reverse-leakage-aware sizing
  flow in `model/sizing.py` (inputs in `model/sizing.toml`, device figures from the stage bench at
  ss_cold, and the clock chain's transfer fraction of 0.817 measured on the held-output bench at
  ss_cold). Two cross-coupled minimum devices keep each p-well at its diode's source in both
  half-cycles. The first diode's anode is vin, which stands less than an lvt threshold above na[1]
  at ss, 0 C, so the switch that ties its p-well to na[1] takes its gate from na[2] (nb[2] in chain
  B), which is high while na[1] is low. The stage node is the shared metal4 plate of each stacked unit, shielded by the
  phase on metal3 and metal5, and no metal runs under a bottom plate.
- **Layout.** `layout/pump_array.tcl` places the kit's device cells in Magic from the sizing flow's
  output: chains A and B alike, every diode in its own p-well with its two bulk switches (the first
  diode's in a cell of its own, whose switch gate runs on metal2 to the na[2] strap), one deep
  n-well with a contacted n-well ring, and MOS decoupling of vin beside the capacitors. Magic
  extracts no well junction as a device, so the script writes each p-well's capacitance to the deep
  n-well into the simulated netlist at the kit diode's value at tt (see `doc/failures.rst`).
- **Deep n-well.** The deep n-well is a net of its own (`dnw`, a port of `pump_array`), tied to vout
  through a res_high_po_0p35 of 45 um (about 51 kohm) and decoupled to vss by 15 pF of long-channel
  nfet_01v8_lvt, both drawn in the decoupling strip. With the deep n-well's own 4.9 pF the node's
  time constant is about 1 us. It follows the output's DC level within 41 uV at ff_hot, while the
  charge that the falling phase drags out of ten p-wells at every dead time lands on the well node
  rather than on vout. The `wells` bench shows every p-well reverse-biased or below 0.4 V of forward
  bias with the kit's junction in place of the linear capacitance.
- **Clock.** A five-stage current-starved ring at twice the clock rate, switched between ranges by
  repeated mirror legs (one fixed and eleven switched), feeding a static master-slave toggle stage,
  so clk's duty is set by the toggle and not by the stages' trip points. The ring halts at its last
  stage, held by keepers, and the stop latch sets only once that stage has settled, so the clock
  freezes in a normal phase state and a release toggles clk at the next ring edge. While halted no
  stage fights its pull-up; the bias mirror keeps running so that a release starts at the right
  rate. The phase generator is a cross-coupled NOR pair with starved delays, judged at the plates
  with the real pump load.
- **Drivers.** Four tapered lvt inverters, PMOS at L = 0.5 um and NMOS at L = 0.35 um, skewed toward
  the pull-up, with a last stage of 1920/600 um. Their PMOS share one n-well, which `driver_well`
  ties to vin in high range and, in low range where a leakage sensor (one of the drivers' own
  fingers against a nanoamp sink) reads the drivers leaking, to vout. The reverse body bias cuts the
  frozen-low pull-up's leakage about 50 times at ff_hot, and the range pin is static, so the well's
  charge is paid once. At ss_cold the well stays at vin, where the body bias would cost the plate
  edges.
- **Comparator.** A five-transistor stage with the mirror diode on the vref side (mirror 2.9/7.5,
  pair 2/8), a starved output stage whose first PMOS (0.42/1.5) trips at the mirror node's level at
  every corner, and a supply-valid gate that holds stop low below 0.8 to 1.0 V (by corner), with its
  tail switched by range. Its ramp delay is set by the pair's gm at the 50 nA that the output
  allows, and four design rounds are recorded in `doc/failures.rst`.
- **Model.** `model/harvest_pump.sv` is a real-number model of the pump, equations (2) to (6) of
  Tokuda and Tanzawa with n V_T, the measured plate swing and conduction share, and the
  comparator's current. `model/model_bench.py` takes its 13 parameters at each corner from a clock
  run on the drawn array, a stage run on the recorded plates (I_S and n fitted, alpha_T from the
  nodes' charge balance) and a comparator run, then compares it in Icarus with the whole IP held at
  1.2 V, once from the stage preset (cycles 80 to 100) and once after a start from 0 V (cycles 150
  to 300). The datasheet gives the parameters and both currents at each corner.
- **Logic.** Every gate runs from the 0.55 V input, below every Liberty corner of the kit's standard
  cells, so the stop latch, the gating and the phase generator are transistor cells. The IP has no
  synthesised logic, and the logic clauses of the check (self-checking bench, Icarus reset test,
  OpenROAD flow, logic fault) do not apply.

## Use

On a fresh machine with the tools of this workplace:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole IP at typical (regulation at 1.5 uA and start-up) |
| `make check` | the tests of the sizing flow, the model, its fits and the regulation figures, then `signoff run` on every configuration in `signoff/` |
| `make sizing` | the pump sizing flow on `model/sizing.toml` |
| `make layout` | the sizing flow, then the pump array in Magic (GDS and netlist under `build/layout/`) |
| `make blocks` | every block bench once at each corner |
| `make plots` | a load sweep at tt and the model bench with extra held levels at each corner, then the plots of `doc/plots/` from them and from the runs of `make check` |
| `make crossings` | the block benches at the crossings of the specification's ranges (`benches/crossings.toml`), outside CI |

`bash .ci/run` installs what CI needs and calls `make check`. The plot scripts need matplotlib
(`doc/plots/regulation.py`) and KLayout's Python module (`doc/plots/layout.py`, run with
`$PYTHON_EXE`).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs the
benches at tt, ss_cold and ff_hot, with fixed-seed mismatch where a row asks for it, and holds each
figure to the specification's locked limits in `signoff/pump.limits.toml` and to the project's own
rows in `signoff/pump.toml`. The IP is signed off at the tt, ss and ff process corners only: at the
kit's sf corner, at 0 C and 27 C, the comparator reads stop below vref, so the IP fails to regulate
and fails to start from a discharged output. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.

`signoff run --release` was not run on this tree. It cannot pass while the comparator's delay rows and
the high-range loop rows are open. The comparator rows have four recorded design
rounds in `doc/failures.rst`, but they carry no `out_of_reach` yet, since signoff takes each
record of that key as a file and the records are sections of the failure notes. The crossing
cases and the halted ring's current in `signoff/pending` are open too, and they have not had three
rounds.

Three planted faults are patches in `tests/faults/` that signoff applies to a copy of the project:

| Fault | Slip | Row that must fail |
|---|---|---|
| `comparator_inputs_swapped` | vout and vref exchanged on the input pair | `function_typ` |
| `stage_wrong_phase` | chain A's second capacitor on phi1, in schematic and layout alike | `model_lo`: the transistors' current drops while the model's parameters do not (21.7 % off at tt, 41.2 % at ss_cold and 8.3 % at ff_hot in the fault run of the clean-clone run) |
| `dnw_tie_missing` | the deep n-well ring's tie to its resistor and decoupling left out of the layout script | LVS of `pump_array` |

## Documents

- `doc/datasheet.rst`: ports, operating conditions and the electrical table at each corner.
- `doc/design_review.rst`: the review findings and the test that covers each.
- `doc/failures.rst`: design failures met on the way.
- `doc/crossings.rst`: the block benches at the crossings of the specification's ranges.
