Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and
reviewed again after the first cut's sign-off run (R18 to R25) and once more after every locked
row was met on the built design (R26 to R31). Each finding below gives the failing
case they worked through, how serious it is, what we changed and which bench, row or test now covers it. Rows are those of ``signoff/pump.toml`` and its locked limits;
an open item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A middle diode in its reverse half-cycle with the p-well on its cathode forward-biases the anode
       junction by about 0.9 V and clamps every stage. With junction areas left at zero the simulation
       hides it.
     - fatal
     - The p-well follows the source through two small cross-coupled devices in each well
       (``pump_diode``). Junction areas are set on every device by the kit symbols' templates.
     - Row ``stage_reverse_current`` (anode current at 0.8 V reverse bias), and every regulation row.
   * - R2
     - With the mirror diode on the vout side the comparator's low level follows vref, so a
       vout-supplied inverter reads it as stop near 1.0 V and the output chatters there.
     - fatal
     - Mirror diode on the vref side, output at the vout-side drain, so both levels track the
       comparator's own supply.
     - Rows ``cmp_trip_level`` and ``cmp_stop_low`` (supply and sense tied, swept 0.9 to 1.35 V),
       ``recovery`` (regulation preset at 1.10 V with 1.5 uA) and ``hi_startup``.
   * - R3
     - Six stages assumed alpha_T = 0. Real diodes need about 1 mm of width at 0.28 V, which loads
       each node and needs N = 8 or more.
     - fatal
     - The sizing flow runs its second pass with the top-plate load measured by the stage bench,
       iterated until alpha_T settles. It gives N = 9.
     - Row ``stage_alpha_t``; test ``test_review_stage_count`` (V_TH,eff = 0.28 V, alpha_T = 0.1
       gives N_opt = 8).
   * - R4
     - Start-up sized at the nominal capacitor and clock. At the low MIM value and a slow clock the
       rise to 1.1 V takes 103 to 151 us.
     - serious
     - The flow checks the rise at the low-cap value and the slow-corner clock and raises S_F until it
       is within 70 us.
     - Tests ``test_cap_low_rise_time_is_slow`` and ``test_cap_low_raises_scale_factor``; row
       ``hi_startup`` at ss_cold; the ring frequency rows.
   * - R5
     - One chain's packet is 100 to 126 mV at ff_hot, and an asynchronous stop can add an edge or a
       runt, so the unloaded output reaches 1.43 V.
     - serious
     - Two interleaved chains halve the packet. The stop is latched on a ring edge so a decision is
       followed by at most one whole edge. The comparator tail is switched by range.
     - Rows ``stop_edges``, ``stop_runts`` and ``release_runts`` (stop-timing bench); rows
       ``cmp_delay_hi`` and ``cmp_release_hi``; ``hi_noload_vmax``; ``overshoot_peak``.
   * - R6
     - The efficiency budget left out the top-plate term of equation (6), and drivers sized for fast
       edges cost 50 to 150 % of the pump charge.
     - serious
     - Every term of equation (6) is budgeted, alpha_T is kept small by the sizing flow, and the
       drivers are tapered 6 to 8 and sized on the real pump.
     - The driver bench (own charge against pump charge, row ``driver_ratio``); row
       ``hi_efficiency``.
   * - R7
     - The model needs V_TH,eff within 6 to 10 mV for 10 %, and the comparator current and the time
       lost to dead time and edges were missing from it.
     - serious
     - The model takes I_S and n fitted on a stage with its well switches, driven by the plates that
       the real clock chain makes on the array, the measured plate swing and conduction fraction, and
       subtracts the comparator current measured at the held vout.
     - Rows ``model_hi`` and ``model_lo``: ``model_lo`` is met at every corner (worst 5.4 %,
       ss_cold), ``model_hi`` reads 11.1 % at ss_cold and is open in ``signoff/pending``;
       the model bench prints the comparator current and the conduction fraction beside both
       currents; ``tests/test_model.py`` moves V_TH,eff by 10 mV and checks the current's move.
   * - R8
     - Unloaded at ff_hot, restarts are 85 to 200 us apart against a 50 us window, so an overshoot
       can go unseen, and swapped comparator inputs pass a row preset below vref.
     - serious
     - The output is preset 2 mV below vref with the stages on their ladder. The swapped-input fault
       is aimed at ``function_typ``.
     - Fault ``comparator_inputs_swapped``; rows ``overshoot_peak`` and ``overshoot_restarts`` (900
       unloaded cycles at ff_hot, judged after the first restart, at least three restarts).
   * - R9
     - With only vout preset the stage ladder is 35 pC short and the output at cycle 50 is still
       settling.
     - minor
     - The regulation bench presets every stage node on a linear ladder and holds the output at its
       preset for 20 cycles while the loop runs, so the counted cycles start settled (R20).
     - Row ``settling`` (cycles 50 to 75 against 75 to 100, within 10 mV at ss_cold).
   * - R10
     - Fixed delay inverters give a dead time that is a share of the period, too short in one range or
       too long in the other.
     - minor
     - The dead time is set in nanoseconds in both ranges by delay elements starved from an
       unswitched bias, and judged at the plates (R18).
     - Rows ``plate_gap``, ``dead_time_max`` and ``phase_overlap`` in both ranges at three corners.
   * - R11
     - Each rising phase draws about 0.5 mA for 50 ns, and through 100 ohm vin drops 40 to 65 mV.
     - minor
     - Every bench feeds vin through 10 ohm with a 10 nF reservoir and prints the lowest vin. The
       array carries MOS decoupling on vin.
     - Row ``vin_droop``.
   * - R12
     - Packets of about 37 mV move the energy stored in 100 pF by 4.6 pJ, so 50-cycle averages depend
       on where the window falls.
     - minor
     - The regulation figures are corrected for the charge and energy the output capacitor gained in
       the window.
     - ``tests/test_regulation_figures.py`` (a bang-bang waveform of known efficiency at five window
       phases, within 1 %).
   * - R13
     - At ss, 0 C every lvt PMOS pull-up is about 0.1 V below threshold, so the drivers need wide PMOS
       whose gate charge then counts at tt.
     - serious
     - The PMOS finger width was chosen from an Id-Vgs bench at ss, 0 C across the width bins (6 um
       fingers, the best current for their leakage). A slow rising phase is accepted.
     - The driver bench at ss_cold and tt (edges, settled share of the half period, own charge).
   * - R14
     - lvt PMOS at L = 0.35 um leaks 1.6 to 115 nA/um. A stopped driver chain then breaks the idle
       budget, and a ring starved near 1 nA stalls at ff, 70 C.
     - serious
     - Driver PMOS at L = 0.5 um with 6 um fingers; ring starving and mirror devices at L of at least
       2 um and switches at 1 um, with node capacitance so the low-range current is at least 10 nA.
     - Row ``chain_leakage``; the ring bench (frequency and ratio in both ranges at three corners);
       row ``lo_idle_current``.
   * - R15
     - At ff, 70 C the leakage of lvt inverters exceeds their 30 nA starving current and the run level
       of stop sits at 0.81 V.
     - serious
     - The comparator's output stage uses long-L devices; every lvt PMOS that is off in a static state
       has L of at least 1 um.
     - Rows ``cmp_stop_low`` and ``cmp_current_*`` at ff_hot.
   * - R16
     - A slow release and the restart delay leave about 20 mV between the ripple's low side and 1.2 V
       before offset.
     - serious
     - The release delay is budgeted like the stop delay, and the input pair and load are sized for a
       3 sigma offset of at most 10 mV.
     - Rows ``cmp_offset`` (30 samples), ``cmp_release_hi`` and ``hi_load_vout_mismatch``.
   * - R17
     - The well switches charge each p-well's capacitance to deep n-well and dump it every cycle,
       costing 4 to 13 % of the output current, and a DC bench cannot see it.
     - minor
     - The schematic carries the p-well capacitance, and the stage bench's alpha_T includes it. The
       model's alpha_T comes from the charge balance of two stage nodes switching on the recorded
       plates, so it counts the charge that the wells take over each half period (0.10 to 0.11).
     - Row ``stage_alpha_t``; rows ``model_hi`` and ``model_lo``.
   * - R18
     - At ss_cold the phase generator's dead time is 170 ns of a 500 ns half period and the plates
       rise in 67 ns, so the pump carries 1.5 uA only at 1.195 V and the loop never stops. The 50 ns
       floor at ff_hot is what pushed ss_cold there.
     - serious
     - The floor becomes a gap at the plates (the falling plate below 10 % of vin at least 10 ns
       before the rising one leaves 10 %), the dead time at the plates stays at most 100 ns, and the
       drivers are sized at ss_cold as well as tt.
     - Rows ``plate_gap``, ``dead_time_max`` (dead-time bench with the drivers and the pump, both
       ranges, three corners), ``driver_ratio`` and ``driver_ratio_cold``.
   * - R19
     - At tt with 1.5 uA the output moves on for 2.0 to 2.1 us after each crossing of vref and swings
       from 1.214 to 1.296 V. The 25 mV step bench does not show the delay that a 15 mV/us ramp
       causes.
     - serious
     - Loop delays are budgeted on the ramp that the loop sees (1.0 us in high range, 10 us in low
       range) and measured in the regulation runs. The worst output at full load must clear 1.2 V by
       20 mV. Both stay open: the comparator's ramp delay held after three design rounds, so the
       high-range loop takes up to 1.9 us and the worst output clears 1.2 V by 9 mV.
     - Rows ``loop_stop_hi``, ``loop_release_hi``, ``loop_stop_lo``, ``loop_release_lo`` (regulation
       runs), ``cmp_ramp_*`` (comparator on 15 and 1.5 mV/us ramps), ``hi_load_margin`` and
       ``lo_load_margin``.
   * - R20
     - At ss_cold the stage preset is out of step with the phases, so the output falls from 1.248 to
       1.11 V and is still rising at cycle 100.
     - minor
     - The bench holds vout at its preset through a switch for 20 cycles while the loop runs, and
       counts from the switch's opening.
     - Row ``settling`` at ss_cold; the figures script fails a run whose output is off its preset
       when counting starts.
   * - R21
     - Parking both plates high adds a chain-A packet after a stop at ff_hot (about 1.40 V unloaded)
       and delays every restart by a refill.
     - serious
     - The ring freezes in a normal phase state at its last stage, so a release toggles the clock at
       once and at most one whole edge follows a stop. The idle current at each corner is reported.
     - Rows ``stop_edges``, ``stop_runts``, ``release_runts``, ``loop_release_hi``,
       ``hi_noload_vmax`` and ``overshoot_peak``.
   * - R22
     - With 2.09 uA at 1.2 V from the real clock chain at ss_cold, start-up to 1.1 V takes about
       103 us.
     - serious
     - A floor of 2.5 uA at 1.2 V with the real clock chain at every corner. The sizing flow takes the
       chain's measured transfer fraction at ss_cold (0.817), which raised the stage capacitance from
       32.8 to 43.2 pF, held within the area budget by stacked MIM units. Start-up is budgeted at
       85 us on the bench.
     - Rows ``pump_current_hi``, ``pump_current_lo``, ``hi_startup`` and ``startup_margin``; tests
       ``test_transfer_fraction_scales_the_rise`` and ``test_transfer_fraction_raises_the_pump``.
   * - R23
     - Measured 16.4 % at tt against an ideal 22.6 %: top plates, bottom plates and driver gates each
       cost 8 to 10 % of the input charge, so wider drivers for ss_cold would spend the row's margin.
     - serious
     - The drivers' own charge is held to 7.5 pC a cycle at tt, the ss_cold current comes from C f
       rather than driver width, and no metal lies under a bottom plate in the drawn array.
     - Rows ``driver_charge``, ``hi_efficiency`` and ``efficiency_margin`` on the extracted array.
   * - R24
     - The comparator's 3 sigma offset is already 10.06 mV, carried mostly by the lvt mirror, so a
       smaller mirror for speed would push the ripple's low side under 1.22 V. The delay comes from
       the output's swing to a rail.
     - serious
     - The mirror keeps its area. Clamping the 5T output near its balanced level was tried in three
       design rounds (``doc/failures.rst``), and none held every comparator row, so the first-cut
       comparator stays and the delay, offset and margin rows are open in ``signoff/pending``.
     - Rows ``cmp_offset``, ``cmp_ramp_*``, ``cmp_current_*`` and ``hi_load_vout_mismatch``.
   * - R25
     - A low-range regulation run at a 2 ns maximum step took 455 to 474 s.
     - minor
     - Every whole-IP run takes its maximum step as a five-hundredth of the period. The difference
       against 2 ns was measured once and is recorded in the failure notes.
     - The recorded comparison; CI time.
   * - R26
     - At every dead time, while both plates are low, vout fell 13.5 to 14.6 mV for 20 to 40 ns, and
       the worst-output rows read that dip. The falling phase drags ten p-wells about 0.5 V down, and
       each couples into vout through its 0.3 pF junction to the deep n-well, which was tied to vout.
     - serious
     - The deep n-well is its own net (``dnw``), held at vout through a res_high_po resistor with
       15 pF of MOS decoupling, drawn in the array's decoupling strip. The regulation bench prints
       the dip.
     - Rows ``dead_time_dip_hi`` and ``dead_time_dip_lo``, ``hi_load_margin`` and
       ``lo_load_margin``; tests ``test_dip_*``.
   * - R27
     - A PMOS header on the drivers' supply gated from vout would take 15 to 35 pC from the output at
       every stop, several packets, and turn the loop into a relaxation oscillation.
     - serious
     - Nothing is switched at a stop. The drivers' shared n-well is moved from vin to vout by the
       well cell, which follows the static range pin and a leakage sensor, so its charge (about
       7 pC at ff_hot, read from a probe run) is paid once at a change to low range.
     - The stop rows (``stop_edges``, ``stop_runts``, ``release_runts``) and the regulation bench's
       charge per restart (``restart_charge_pc``); ``lo_idle_all``.
   * - R28
     - With the drivers' supply cut, the frozen-high plate would lose its charge in about 15 us at
       ff_hot, and each release would first recharge a plate.
     - serious
     - The drivers' supply is never cut, so the frozen-high plate keeps its pull-up to vin and the
       stop stays a phase state. The stopped-chain bench holds the chain stopped for 105 us.
     - Row ``frozen_state`` (the ``chain_leak`` bench, both ranges, every corner) and the
       regulation bench's ``restart_charge_pc``.
   * - R29
     - At ff, 70 C, 0.65 V the stopped chain draws 9.53 uA: about 1 uA in the halted ring's ratioed
       stages and nearly all the rest in the pull-up of the driver whose plate is frozen low.
     - serious
     - The stopped-chain bench prints the idle current by block, and the datasheet writes the
       budget at ff_hot line by line. In low range the drivers' well goes to vout where the
       sensor reads them leaking. The ring now rests with no stage fighting its pull-up, but its
       bias mirror still runs while halted, so the halted ring is not yet free of static current
       (listed in ``signoff/pending``). The high-range idle current at ff_hot is unchanged.
     - Rows ``lo_idle_all`` (every corner), ``chain_leakage`` and ``frozen_state``; the
       ``chain_leak`` split and the ring bench's ``ihalt_hi_na`` and ``ihalt_lo_na``.
   * - R30
     - Between crossings the 5T's output rests about 0.3 V from balance, and that node needs about
       1 us to return, whatever stage follows it. A stage fast enough to help would also see the
       dip and could undo a stop.
     - serious
     - A fourth design round tried clamps and readout stages referred to the mirror's gate node,
       positive feedback and current comparison (``doc/failures.rst``). None held the trip,
       offset and current rows together; a resized mirror and first inverter now hold the offset
       row at every corner. The delay rows stay open in ``signoff/pending``, with four rounds'
       records and the gm-limited analysis in the failure notes. A bench showed the comparator
       immune to a 15 mV, 40 ns dip after a stop.
     - Rows ``cmp_offset``, ``cmp_trip_level``, ``cmp_current_*``, ``cmp_toggles_hi`` and
       ``cmp_toggles_lo``; the benches ``cmp_ramp``, ``cmp_delay`` and ``cmp_dip``.
   * - R31
     - Without the well coupling a probe still dipped 4.3 mV, so a 5 mV budget would leave almost
       nothing for the wells, and a well filtered over the half period would lag vout by about
       0.3 V in the ff_hot start-up and forward-bias the wells.
     - serious
     - The residual was traced by probe reruns before the fix was chosen (``doc/failures.rst``):
       mostly the output diodes' own gate coupling to vout. The well filter's time constant is about
       1 us, set by the dip, and the dip budget is 6 mV. The wells bench replaces every linear
       well capacitor with the kit's conducting junction and runs start-up, the unloaded run and a
       range change.
     - Rows ``dead_time_dip_hi``, ``dead_time_dip_lo`` and ``well_forward`` (the ``wells`` bench:
       start-up at ss_cold and ff_hot, the unloaded run and a range change under load).
   * - 
     - ss_cold, high range, 1.2 V held after a start from 0 V: the first p-wells float, 17.5 % off
       the model.
     - serious
     - First well switches gated from na[2] and nb[2]; found after the reviews, not reviewed.
     - Rows ``model_start_hi``, ``model_start_lo``.

The stacked MIM units of the pump array (a cap_mim_m3_2 on every cap_mim_m3_1 unit) came after the
second review, to hold the array within the area budget with the larger stage capacitance of R22.
That change has not been through a review.
