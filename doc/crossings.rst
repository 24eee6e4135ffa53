Crossings
=========

The sign-off corners pair slow with cold and fast with hot. We ran every block bench once more at
the crossings that the specification's ranges allow: ss at 70 C and ff at 0 C, each at 0.55 and
0.65 V, ff at 70 C with 0.55 V, ss at 0 C with 0.65 V, and the passives against the transistors
(ss with res and cap high, ff with them low). The corners are defined in
``benches/crossings.toml``, which includes ``signoff/pump.toml`` and adds nothing to CI.

The figures below come from one run of ``make crossings`` on the final tree (stacked MIM array of
43.2 pF a stage, first-cut comparator). To share the cores, the eight corners were run as four
calls of the same target, each with two of them and the layout built once beforehand::

    make layout
    make -o layout -o netlist -o sizing crossings JOBS=2 CROSSINGS="ss_hot_low:0.55 ss_hot_high:0.65"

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
- **Plate gap in high range at ff, 70 C, 0.65 V with the passives low.** The bench read -245.9 ns,
  with a 10 to 90 % rise of 287 ns: one plate crossed 10 % of vin about 280 ns before its edge.
  The phases never overlapped at 50 % in that run, and the held-output pump current is 17.7 uA, so
  the early crossing is a bump on the low plate whose cause we have not found. Not mended; listed
  as ``crossing_plate_gap``.

Rows that the crossings print but do not bind: ``chain_leakage`` (at most 0.1 uA at tt, 27 C) reads
0.106 to 0.116 uA at 70 C on ss and 7.8 to 8.5 uA on ff, and ``driver_charge`` (at most 7.5 pC at
tt) reads 12.9 and 14.7 pC at ff, 70 C. Both rows hold the typical corner only, as the efficiency
and idle budgets do. ``driver_ratio`` (at least 97 % at tt) reads 91.9 % at ss, 0 C with the
passives high, where the cold row (at least 90 %) holds.
