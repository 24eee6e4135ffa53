Crossings
=========

The sign-off corners pair slow with cold and fast with hot. We ran the whole IP and every block
bench once more at the crossings that the specification's ranges allow: ss at 70 C and ff at 0 C,
ff at 70 C with 0.55 V, ss at 0 C with 0.65 V, and the passives against the transistors (ss with
res and cap high, ff with them low). The corners are defined in ``benches/crossings.toml``, which
includes ``signoff/pump.toml`` and adds nothing to CI. ``make crossings`` runs both parts
(``make crossing-ip`` and ``make crossing-blocks``).

Whole IP
--------

``make crossing-ip`` runs, at each of five crossings, the high-range load row (1.5 uA) and the
low-range load row (0.15 uA) at the crossing's supply, the unloaded high-range row at 0.65 V, and
start-up, each for 100 counted cycles from the preset as in CI. The figures below come from one
run of it on the final tree (deep n-well held at vout through its resistor, fourth-round
comparator), with the five corners run side by side, one thread each. Every figure is on the
extracted array.

.. list-table::
   :header-rows: 1

   * - Crossing
     - High range, lowest / mean (V)
     - Low range, lowest (V)
     - Unloaded, highest (V)
     - Dip, high / low (mV)
     - Loop, high, stop / release (us)
     - Loop, low, stop / release (us)
     - Start-up (us)
   * - ss, 70 C, 0.55 V
     - 1.2262 / 1.2695
     - 1.2374
     - 1.3405
     - 4.49 / 3.27
     - 1.05 / 1.92
     - 3.94 / 7.82
     - 26.8
   * - ff, 0 C, 0.55 V
     - 1.2263 / 1.2628
     - 1.2364
     - 1.3047
     - 3.95 / 3.13
     - 0.77 / 1.97
     - 3.66 / 8.61
     - 31.0
   * - ff, 70 C, 0.55 V
     - 1.2240 / 1.2709
     - 1.2307
     - 1.3240
     - 4.29 / 2.84
     - 0.55 / 2.06
     - 3.85 / 8.64
     - 18.6
   * - ss, 0 C, 0.55 V, passives high
     - 1.2229 / 1.2517
     - 1.2375
     - 1.3127
     - 4.42 / 3.66
     - 2.37 / 2.37
     - 8.12 / 8.64
     - 71.6
   * - ff, 70 C, 0.65 V, passives low
     - 1.2221 / 1.2768
     - 1.2301
     - 1.3116
     - 4.93 / 3.18
     - 0.43 / 2.09
     - 3.93 / 8.53
     - 13.8

Every locked row holds at every crossing: the lowest output at full load is at least 1.2221 V in
high range and 1.2301 V in low range, the unloaded output at most 1.3405 V, and start-up at most
71.6 us. The margin rows (at least 1.22 V), the dip rows (at most 6 mV) and the rows of decisions
per crossing (one at every crossing) hold too. The high-range loop release (1.92 to 2.37 us) and
the stop at ss, 70 C (1.05 us) and at ss, 0 C with the passives high (2.37 us) miss the 1.0 us loop rows, as they do at the
sign-off corners, where those rows are open. In low range the release takes 7.8 to 8.6 us, within
its 10 us row.

Block benches
-------------

The figures below come from one run of the block benches on an earlier tree (stacked MIM array of
43.2 pF a stage, deep n-well tied straight to vout, first-cut comparator). They were not run again
on the final tree, whose array and comparator have changed since. To share the cores, the eight corners were run as four
calls of the same target, each with two of them and the layout built once beforehand::

    make layout
    make -o layout -o netlist -o sizing crossing-blocks JOBS=2 CROSSINGS="ss_hot_low:0.55 ss_hot_high:0.65"

and likewise for the other three pairs. The stage bench has no supply and runs at the corner's
own; every other bench runs at the supply named with the corner. Each bench is the block's own
(``stage``, ``ring``, ``deadtime``, ``stop_timing``, ``driver``, ``chain_leak``, ``cmp_trip``,
``cmp_delay``, ``cmp_ramp``) and the held-output bench ``pump_current`` for the array with its
clock chain. The comparator benches take their supply from vout, so only the range pin follows
the corner's supply there.

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Ring, high / low (kHz)
     - Plate gap, high / low (ns)
     - Dead time, worst (ns)
     - Pump at 1.2 V, high / low (uA)
     - Transfer, high (%)
     - Idle, high range (uA)
     - Comparator trip (V)
     - Comparator current, worst (nA)
     - Ramp delay high, stop / release (us)
     - Ramp delay low, stop / release (us)
     - alpha_T
   * - ss, 70 C, 0.55 V
     - **1335 / 129.3**
     - 33.0 / 26.8
     - 48.6
     - 7.52 / 1.384
     - 89.7
     - 0.77
     - 1.2499 to 1.2509
     - 43.9
     - 1.24 / 1.39
     - 4.56 / 4.68
     - 0.0423
   * - ss, 70 C, 0.65 V
     - **1251** / 115.7
     - 42.0 / 34.2
     - 48.6
     - 13.11 / 1.771
     - 96.8
     - 0.81
     - 1.2499 to 1.2509
     - 45.5
     - 1.20 / 1.36
     - 4.56 / 4.68
     - 0.0423
   * - ff, 0 C, 0.55 V
     - 1114 / 105.3
     - 31.6 / 23.2
     - 48.6
     - 7.02 / 1.177
     - 94.2
     - 0.75
     - 1.2490 to 1.2497
     - 43.2
     - 0.94 / 1.38
     - 3.06 / 4.95
     - 0.0393
   * - ff, 0 C, 0.65 V
     - 1025 / 95.2
     - 41.2 / 32.8
     - 48.3
     - 12.68 / 1.605
     - 97.1
     - 0.81
     - 1.2487 to 1.2497
     - 45.7
     - 0.89 / 1.34
     - 3.06 / 4.95
     - 0.0393
   * - ff, 70 C, 0.55 V
     - 1246 / 122.2
     - 19.8 / **5.0**
     - 29.8
     - 12.74 / 1.968
     - 95.2
     - 8.72
     - 1.2474 to 1.2485
     - 47.4
     - 0.82 / 1.64
     - 2.25 / 6.28
     - 0.0392
   * - ss, 0 C, 0.65 V
     - 1105 / 102.5
     - 55.8 / 50.4
     - 62.0
     - 7.82 / 1.157
     - 95.3
     - 0.62
     - 1.2495 to 1.2506
     - 43.3
     - 1.26 / 1.28
     - 4.43 / 4.21
     - 0.0423
   * - ss, 0 C, 0.55 V, passives high
     - **846 / 89.2**
     - 41.1 / 38.5
     - 67.2
     - 3.01 / 0.747
     - 83.0
     - 0.52
     - 1.2497 to 1.2506
     - 38.1
     - 1.39 / 1.35
     - 4.43 / 4.21
     - 0.0423
   * - ff, 70 C, 0.65 V, passives low
     - **1377 / 127.5**
     - **-245.9** / 20.8
     - 39.9
     - 17.72 / 2.218
     - 97.4
     - 9.53
     - 1.2474 to 1.2476
     - 48.3
     - 0.81 / 1.62
     - 2.25 / 6.28
     - 0.0392

Figures in bold miss a row that the sign-off corners hold. At every crossing the phases never
overlapped, at most one phase edge followed the stop latch's decision, and no runt pulse was seen
(``stop_timing``). The comparator's step and ramp delays miss their rows here as at the sign-off
corners, by the same margin; those rows are open in ``signoff/pending``.

Misses
------

- **Ring frequency.** The ring runs at 1335 and 129.3 kHz at ss, 70 C and 0.55 V, at 1377 and
  127.5 kHz at ff, 70 C with the passives low, and at 846 and 89.2 kHz at ss, 0 C with the passives
  high, against 950 to 1250 kHz and 95 to 125 kHz. The stage delay follows the ring's MIM
  capacitor, which the cap corner moves, and falls with temperature at a fixed bias current, so the
  spread over these crossings (1.63 times) is wider than the window (1.32 times). The pump still
  gives 3.01 uA at 1.2 V at the slow end, above its 2.5 uA floor. Not mended; listed in
  ``signoff/pending`` as ``crossing_ring_freq``.
- **Plate gap in low range at ff, 70 C, 0.55 V.** 5.0 ns against at least 10 ns. The dead time
  there is at most 29.8 ns, and the plate edges leave less than 10 ns of it. Not mended; listed as
  ``crossing_plate_gap``.
- **Plate gap in high range at ff, 70 C, 0.65 V with the passives low.** The bench read -245.9 ns.
  As the other plate rises, its transfer current (about 5 mA at its peak) returns through the low
  plate's pull-down and lifts the low plate to 0.137 V, 21 % of vin, for about 5 ns. At this
  crossing one phase is high for only 245 ns of a 726 ns period, so the bump fell within the
  quarter of the nominal period before the handover in which the bench looked for the rising
  plate's 10 % crossing. The bench now looks from the falling plate's 90 % crossing, and reads
  34.8 ns there (``signoff sim benches/crossings.toml deadtime --corner ff_hot_passives_low
  --samples 0 --at vdd=0.65 --at high_range=1``, on the tree with the deep n-well still tied to
  vout). The row holds at this crossing.

Rows that the crossings print but do not bind: ``chain_leakage`` (at most 0.1 uA at tt, 27 C) reads
0.106 to 0.116 uA at 70 C on ss and 7.8 to 8.5 uA on ff, and ``driver_charge`` (at most 7.5 pC at
tt) reads 12.9 and 14.7 pC at ff, 70 C. Both rows hold the typical corner only, as the efficiency
and idle budgets do. ``driver_ratio`` (at least 97 % at tt) reads 91.9 % at ss, 0 C with the
passives high, where the cold row (at least 90 %) holds.
