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

RESULTS_TABLE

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

- **Pump.** Nine stages of 32.8 pF (16.4 pF in each chain, ten 28.6 um MIM units) and 550 um of
  diode a chain, from the reverse-leakage-aware sizing flow in `model/sizing.py` (inputs in
  `model/sizing.toml`, device figures from the stage bench at ss_cold). Two cross-coupled minimum
  devices keep each p-well at its diode's source in both half-cycles.
- **Clock.** A five-stage current-starved ring with a NAND gating stage and a stop latch clocked by
  the ring, switched between ranges by repeated mirror legs (one fixed and eleven switched). The phase generator's delay
  elements are starved from the unswitched bias, so the dead time is set in nanoseconds in both ranges.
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
