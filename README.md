# Harvest pump

A regulated two-range Dickson charge pump in SKY130. It lifts a 0.55 to 0.65 V photovoltaic or
thermoelectric input to a 1.25 V always-on rail and sources up to 1.5 uA, from 0 to 70 C, with no trim.
The range pin selects a trickle mode (100 kHz clock, 0.15 uA) or a high-current mode (1 MHz clock,
1.5 uA). The clock chain runs from the input and the comparator from the output. The pump is two
interleaved chains of nine diode-connected nfet_01v8_lvt stages on cap_mim_m3_1, each diode in its own
p-well with the well switched to its source, all inside one deep n-well tied to the output.

```
 ibias_osc  range                                           vref  ibias_cmp  range
     |        |                                               |       |        |
     v        v                                               v       v        v
 +----------------+ clk +------------+ a1 +------------+ phi1 +--------------+
 | ring_osc       |---->| nonoverlap |--->| clk_driver |----->| pump_array   |
 | starved ring,  | vbn | cross-     | a2 +------------+ phi2 | chains A, B  |--+--> vout
 | 2 speeds, stop |---->| coupled NOR|--->| clk_driver |----->| 9 stages     |  |
 | latch          |     +------------+    +------------+      +--------------+  |
 +----------------+              all supplied from vin               ^ vin      |
     ^ stop                                                                     |
     +----------------------- comparator (5T, supplied from vout) <-------------+
```

## Results

Figures below come from `signoff run signoff/pump.toml` (the run that CI makes), on schematics with
estimated wire loads; nothing is drawn yet. A figure marked *open* misses its limit and is listed in
`signoff/pending`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ: mean output, high range, 1.5 uA | 1.2 to 1.4 V | 1.283 V | tt | met |
| function: the same at every corner | 1.2 to 1.4 V | 1.160 V | ss_cold | open |
| hi_load_vout: worst output, high range, 0.55 V, 1.5 uA | at least 1.2 V | 1.138 V (1.214 V at tt, 1.210 V at ff_hot) | ss_cold | open |
| lo_load_vout: worst output, low range, 0.55 V, 0.15 uA | at least 1.2 V | 1.216 V | ff_hot | met |
| hi_noload_vmax: worst output, high range, 0.65 V, unloaded | at most 1.4 V | 1.352 V | ff_hot | met |
| hi_efficiency: high range, 0.55 V, 1.5 uA | at least 15 % | 16.4 % on the schematic | tt | met on the schematic, the extracted array is open |
| lo_idle_current: low range, 0.55 V, unloaded, bias included | at most 1.2 uA | 0.369 uA | tt | met |
| hi_startup: to 1.1 V from a discharged output | at most 100 us | never within the 150 us run (36.8 us at tt, 20.5 us at ff_hot) | ss_cold | open |
| hi_load_settled: the same row run for 400 cycles (project row) | at least 1.2 V | 1.195 V | ss_cold | open |
| hi_load_vout_mismatch: 10 samples | at least 1.2 V | 1.212 V | tt | met |
| model_hi, model_lo: model against transistors | at most 10 % | not built | | open |
| lo_045_vout (stretch): model at 0.45 V | at least 1.2 V | not built | | stretch |

The project's own rows on the block benches, in the same run:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| ring_freq_hi, ring_freq_lo, ring_ratio | 950 to 1250 kHz, 95 to 125 kHz, 9 to 11 | 1005 to 1134 kHz, 106 to 110 kHz, 9.48 to 10.66 | all | met |
| dead_time_min, dead_time_max | 50 to 100 ns | 43.6 ns (ff_hot, low range), 180.6 ns (ss_cold, low range) | | open |
| stop_edges: phase edges after the latch decides | at most 1 | 2 | ss_cold, ff_hot | open |
| stop_runts, release_runts | 0 | 0 | ss_cold, ff_hot | met |
| driver_ratio: output with the drivers against ideal edges | at least 97 % | 97.1 % | tt | met |
| chain_leakage: stopped drivers | at most 0.1 uA | 0.041 uA | tt | met |
| cmp_trip_level, cmp_stop_low | 1.24 to 1.26 V, at most 0.2 V | 1.2474 V, 0.131 V | ff_hot | met |
| cmp_current_hi, cmp_current_lo (both output states) | at most 50 nA, 20 nA | 48.3 nA, 18.9 nA | ff_hot | met |
| cmp_delay_hi, cmp_release_hi | at most 0.3 us | 0.95 us (ss_cold), 1.12 us (ff_hot) | | open |
| cmp_delay_lo, cmp_release_lo | at most 3 us | 2.10 us, 2.76 us | ss_cold, ff_hot | met |
| cmp_offset: 3 sigma of 30 samples | at most 10 mV | 10.06 mV | tt, low range | open |
| stage_alpha_t, stage_reverse_current | at most 0.05, 30 nA | 0.041 (ss_cold), 7.5 nA (ff_hot) | | met |
| settling: cycles 50 to 75 against 75 to 100 | at most 10 mV | 12.7 mV | ss_cold | open |
| recovery: preset at 1.10 V, 1.5 uA | 1.2 to 1.4 V | 1.282 V | tt | met |
| vin_droop: lowest vin at the pin | at least 0.5 V | 0.549 V | ss_cold | met |

Block figures that carry no row of their own, from `make blocks` (each block bench once at each
corner, high range):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| driver rising edge at the plate | 16.5 ns | 67.4 ns | 12.1 ns |
| share of the half period with the plate above 90 % of vin | 82.4 % | 77.7 % | 82.3 % |
| drivers' own charge against pump charge, per cycle | 3.0 / 71.6 pC | 2.8 / 35.1 pC | 9.0 / 119.0 pC |
| pump output with the drivers against ideal edges | 97.1 % | 79.5 % | 98.6 % |
| stopped drivers, both outputs low (high) | 0.041 (0.007) uA | 0.0002 (0.0001) uA | 6.40 (0.98) uA |
| stopped ring in low range, bias included | 0.085 uA | 0.076 uA | 0.137 uA |
| dead time, high range | 70.5 to 71.7 ns | 168.6 to 169.0 ns | 50.7 to 55.8 ns |

The open rows, their figures and causes are in `signoff/pending`. The ss_cold misses of the whole IP
share one cause, the phase generator's dead time at ss, 0 C, which is 170 ns of every 500 ns half
period: settled over 400 cycles, the output carries 1.5 uA at 1.195 V worst, 5 mV short. The
100-cycle rows read lower at ss_cold because the bench's stage preset is out of step with the phases
there, so the stages are still refilling in the window.

![Regulation at 0.55 V, 1.5 uA](doc/plots/regulation.png)

The plot is drawn by `doc/plots/regulation.py` from the regulation runs of the same sign-off run.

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
  ss_cold). Two cross-coupled minimum
  devices keep each p-well at its diode's source in both half-cycles.
- **Clock.** A five-stage current-starved ring with a NAND gating stage and a stop latch clocked by
  the ring, switched between ranges by repeated mirror legs (one fixed and eleven switched). The
  phase generator's delay elements are starved from the unswitched bias, so the dead time is set in
  nanoseconds in both ranges.
  The two schematics are drawn by `cells/drawing/clock_cells.py`.
- **Drivers.** Four tapered lvt inverters (taper 6 to 7.5), PMOS at L = 0.5 um in 6 um fingers, the
  last stage 804/400 um.
- **Comparator.** A five-transistor stage with the mirror diode on the vref side, a starved output
  stage and a supply-valid gate that holds stop low below 0.8 to 1.0 V (by corner), with its tail
  switched by range.
- **Logic.** Every gate runs from the 0.55 V input, below every Liberty corner of the kit's standard
  cells, so the stop latch, the gating and the phase generator are transistor cells. The IP has no
  synthesised logic, and the logic clauses of the check (self-checking bench, Icarus reset test,
  OpenROAD flow, logic fault) do not apply.

## Use

On a fresh machine with the tools of this workplace:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs the whole IP at typical (regulation at 1.5 uA and start-up) |
| `make check` | the tests of the sizing flow and of the regulation figures, then `signoff run` on every configuration in `signoff/` |
| `make sizing` | the pump sizing flow on `model/sizing.toml` |

`bash .ci/run` installs what CI needs and calls `make check`.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). It runs the
benches at tt, ss_cold and ff_hot, with fixed-seed mismatch where a row asks for it, and holds each
figure to the specification's locked limits in `signoff/pump.limits.toml` and to the project's own
rows in `signoff/pump.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints.

## Documents

- `doc/design_review.rst`: the review findings and the test that covers each.
- `doc/failures.rst`: design failures met on the way.
