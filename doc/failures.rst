Design failures
===============

Each note gives the symptom, its cause and the fix. Figures name the run that showed them; runs made
with exploratory decks outside the project are called so, and their decks are not kept.

Pump
----

**The kit's p-well to deep n-well diode stops the transient.**
Symptom: every transient holding ``sky130_fd_pr__model__parasitic__diode_pw2dn`` aborted with
"timestep too small" on the diode's cathode, and a lone diode driven through 1 kohm conducted over
100 uA while still reverse-biased (exploratory deck). Cause: the diode card's series resistance
``rs`` scales with the junction area, which leaves an almost zero resistance in series with the
junction; removing ``rs`` from a local copy of the card made the same deck run. Fix: the schematic
carries each p-well's junction as a linear capacitor of the kit diode's value at 0.6 V reverse bias
(taken from an AC run of the kit's subcircuit, which converges), marked as an estimate. The substrate
to deep n-well diode on the output converges and stays the kit's. The well junction's forward
conduction during start-up is therefore not simulated; this stays open in ``signoff/pending``.

**First pump size starved at ss_cold.**
Symptom: with N = 8, 28 pF a stage and 1.84 mm of diode a chain, the array gave 0.89 uA at 1.2 V at
ss_cold with ideal clock edges (scratch held-output bench, ``signoff sim``), against 1.55 uA needed.
Cause: the flow had been run with a guessed alpha_T of 0.08. The diodes' own junction, gate and well
capacitance put about 2.2 pF on each node, so alpha_T was near 0.17. Fix: the stage bench measures
the top-plate capacitance per um of diode width, and the flow iterates alpha_T to a consistent value.
It now gives N = 9, 32.8 pF a stage and 1101 um of diode (550 um a chain), and the same bench gave
2.63 uA.

**Wide diode instances have no model.**
Symptom: "could not find a valid modelname" for nfet_01v8_lvt of W = 1500 um. Cause: the kit's bins
end at W = 1000 um per instance, whatever nf is. Fix: no diode instance is above 1000 um.

**Well switches sized for strength cost current.**
Symptom: well switches of W = 2 um, L = 0.35 um gave 1.26 uA where W = 0.5 um, L = 0.15 um gave
1.76 uA, at ss, 0 C with ideal edges (exploratory deck, N = 8). Cause: the stronger switch holds the
well firmly at the source and adds its own capacitance, so the diode loses the slight forward body
bias of the weaker one. Fix: minimum switches, W = 0.5 um at L = 0.15 um.

**Operating point of a floating well is not to be trusted.**
Symptom: a DC sweep of one well-switched diode showed its p-well at 0.7 V and currents that did not
balance (exploratory deck). Cause: the operating point did not converge and ngspice reported the last
iterate. Fix: every figure of the stage bench is taken from a short transient.

**A failed operating point dropped the preset.**
Symptom: a regulation run at ss_cold started at 0.40 V instead of its 1.248 V preset and read 0.92 V
worst (``signoff run``). Cause: the operating point failed, and ngspice's transient fallback ignores
``.ic``. Starting from ``uic`` instead was tried: the comparator then took about 6 us to wake from
zero, and the output overshot to 1.41 V at tt, 0.65 V. Fix: the regulation bench keeps the operating
point, and the figures script fails the run when the output's first value is not its preset.

**Preset stages out of step with the phases.**
Symptom: at ss_cold with 1.5 uA the output falls from 1.248 V to 1.11 V in the first 20 us and is
still rising at cycle 100 (settling 12.7 mV, ``signoff run``). Cause: the stage nodes are preset
while the operating point leaves the phase lines wherever the ring's DC point puts them, so the
capacitors hold the wrong charge and the ladder refills through the diodes. Tried: forcing both
phases low with ``.ic``, which gave 1.2116 V worst and 6.3 mV of settling at ss_cold, but the
operating point then failed at tt in low range and the figures script stopped the run; leading the
phases low with ``.nodeset``, which converges at every corner but does not hold them at ss_cold.
Fix: ``.nodeset`` stays, and the settled figure at ss_cold comes from a 400-cycle run (the row
``hi_load_settled``). A preset that is consistent at every corner is open.

**The pump carries 1.5 uA at ss_cold only just.**
Symptom: run for 400 cycles at ss_cold with 1.5 uA, the output settles at 1.195 V worst
(``hi_load_settled`` in ``signoff run``; 1.198 V worst and 1.206 V mean from a phase-consistent
preset in ``signoff sim``). Cause: the dead time of 170 ns and the slow
rising edges at ss, 0 C. Fix: none yet; the row ``hi_load_settled`` keeps it open.

**Start-up at ss_cold is slow.**
Symptom: ``hi_startup`` gave 118 us at ss_cold against 100 us (``signoff sim`` of ``startup``).
Cause: the drivers deliver about 80 % of the ideal-edge current at ss_cold, and the flow's Thevenin
estimate of 69 us assumes ideal edges. Fix: none yet; the row is open in ``signoff/pending``.

**A linear preset ladder settles slowly with the output held.**
Symptom: the held-output pump current at ss_cold read 2.13, 1.91 and 1.87 uA after 40, 80 and 160
cycles from a ladder that rose linearly from vin to 1.2 V (``signoff sim`` of ``pump_current``).
Cause: that ladder is far from the phases' frozen state. Fix: the bench leads both plates low and
presets each stage on the low side of the ladder, as the regulation bench does, which read 1.76,
1.74 and 1.73 uA after 40, 120 and 400 cycles.

**Stage preset out of step at ss_cold, mended.**
The first cut's 100 cycles at ss_cold started with a refill. Fix: the regulation bench now holds
vout at its preset through a switch for 20 cycles while the loop runs, and counts from the switch's
opening, so the ladder is in step with the phases at every corner.

**Time step of the whole-IP runs.**
Low-range runs at a 2 ns maximum step took 7.5 minutes. Fix: the regulation bench steps at most a
five-hundredth of the period (20 ns in low range). Compared once at tt, low range, 0.55 V and
0.15 uA (``signoff sim`` of ``regulate``): 2 ns gave a worst output of 1.2264 V and a mean of
1.2607 V in 21.9 minutes, and period/500 gave 1.2239 V and 1.2736 V in about 80 s. The coarse step
reads the worst output 2.5 mV low, which errs on the safe side of the 1.2 V row.

**Too few restarts in the unloaded run.**
Symptom: ``overshoot_restarts`` read 2 in 600 cycles at ff_hot (``signoff run``). Cause: unloaded,
only the comparator's 42 nA draws the 100 pF down, so the output takes about 200 us to fall from
its 1.32 V peak back to vref. Fix: the run is 900 cycles long, which holds three restarts after the
first.

Dead-time dip and the deep n-well
---------------------------------

**The dip starts on the falling edge, not in the dead time.**
Symptom: the first dip figure, taken from vout at the instant both plates were below 10 % of vin,
read 3.3 mV at tt in high range, where the worst output sat 14.3 mV below the level before the
edge. Cause: read off the regulation trace at the worst instant, vout falls with the falling
plate, from 1.2288 to 1.2144 V over its 15 ns edge, and only 0.2 mV more in the dead time itself.
Fix: the dip is taken from the instant the falling plate leaves 90 % of vin; it then reads
14.3 mV (signoff sim regulate at tt, high range, 0.55 V, 1.5 uA).

**What remains of the dip without the wells.**
Probe reruns of the tt regulation deck (high range, 0.55 V, 1.5 uA, 40 cycles, worst of the last
20, the run's own run.sp with a .spiceinit in hsa mode), each cutting one more path in the
extracted array:
- all twenty p-well capacitors to the deep n-well at 1 fF: 4.16 mV, lowest output 1.2238 V;
- and the output diodes' vout-side drain junctions set to zero area: 3.76 mV;
- and the metal coupling of na[9] and nb[9] to vout (130 fF each) at 1 fF: 3.12 mV, 1.2248 V.
Read off the last run's worst dip, vout steps down 2.7 mV during the 15 ns falling edge and droops
0.4 mV more over the 26 ns of dead time, which is the 1.5 uA load on 100 pF. The step is the
output diode's own gate (its anode, na[9] or nb[9]) falling 0.52 V and coupling to its source
(vout) through overlap and channel, about 0.5 pF. So of the 4.2 mV without the wells, the output
diode's gate coupling gives about 2.7 mV, the metal beside it 0.6 mV, the drain junction 0.4 mV
and the load 0.4 to 0.6 mV. None of these depends on the deep n-well, so they stay after the
well is filtered, and the filter's budget is what is left of 6 mV.

**Loop delays read half a period short.**
Symptom: with the deep n-well filtered, the low-range stop delay at tt read -1.29 us (the dnw
branch's ``signoff sim regulate --corner tt --at high_range=0 --at iload=0.15u``), which a row
with a lone maximum cannot judge. Cause: the loop delays were taken from the running mean of vout
over the period before each instant, which crosses vref half a period after the ramp it smooths:
5 us late in low range and 0.5 us late in high range. The stop decision in low range comes within
those 5 us. Fix: the running mean is stamped at the middle of its period. Every loop delay now
reads about half a period longer than in earlier runs, which moves the high-range loop rows further
from their 1.0 us limit.

**The well filter's resistor was first sized without the deep n-well's own capacitance.**
The plan's 67 kohm and 15 pF assumed the decoupling alone on the well node, but the extraction puts
4.92 pF of the deep n-well to substrate there as well, so a res_high_po_0p35 of 60 um (66.8 kohm)
would have given about 1.35 us. Fix: 45 um (50.6 kohm at tt, 54.8 kohm at ff_hot) with 15.35 pF of
long-channel nfet at 1.25 V, 20.3 pF in all, 1.03 us. The well node's leakage at ff_hot is 0.75 nA
(kit diodes and the MOS capacitor, a probe deck), 41 uV across the resistor.

**Start-up at ss_cold 4 us slower with the well tie.**
Symptom: ``startup`` at ss_cold read 71.7 us against 67.9 us before (``signoff sim ... startup
--corner ss_cold --at vdd=0.55``), within the 85 us margin row. Cause, estimated and not checked
against a run: the well node's 15 pF now charges from vout during the rise. The well node lags vout
by up to 102 mV at ss_cold and 138 mV at ff_hot during start-up (probe copies of the deck), and by
up to 67 mV in regulation at tt.

**Driver ratio at ss_cold below its row after the well tie.**
Symptom: with the deep n-well on its own net, ``driver_ratio_cold`` read 89.63 % against at least
90 % (``signoff sim signoff/pump.toml driver --corner ss_cold --at vdd=0.55``, 40 cycles), where the
tree before read 92.61 %. Cause: not found. Probe copies of the deck showed the figure moving by
2 % between netlists that are the same circuit (the well net joined to vout by a 0 V source
against merged into it), and halving the step moved the earlier tree's figure from 92.6 to 93.5 %,
so the bench is not settled at 40 cycles. The held-output pump current with the whole clock chain
(``pump_current``) is unchanged at 2.651 uA. Fix: the row runs 80 cycles, which read 90.31 % here
and 93.96 % on the earlier tree (2.540 against 2.614 uA on the drivers, 2.813 against 2.782 uA on
ideal edges). The row holds by 0.3 points, so it is the one to watch when the drivers change.

**Unloaded runs too short for three restarts.**
Symptom: with the well's decoupling on the output, the unloaded run at ff_hot restarts about every
260 us instead of 200 us, since the well node's 20 pF adds to the 100 pF at low frequency, so 900
cycles would hold only two counted restarts. Fix: the unloaded rows run 1100 cycles at a hundredth
of the period a step. The wells bench compared the two steps on the same window: 2 ns gave a peak
of 1.32872 V and 10 ns 1.32871 V. The 1100-cycle run reads 4 restarts and a peak of 1.3316 V at
ff_hot (``signoff sim signoff/pump.toml regulate --corner ff_hot --at vdd=0.65 --at iload=0
--at cycles=1100 --at steps=100``).

Pump array layout
-----------------

**Extracted array too slow to simulate.**
Symptom: 11 min 53 s a corner for the array's own row. Cause: Magic writes one device a finger
(2976 devices). Fix: the layout script writes the simulated netlist with each device's fingers
merged, which runs in 50 s and moved the figure by 0.4 %; signoff checks it against Magic's
extraction.

**Floating deep n-well invisible to LVS.**
Symptom: with the ring's tie to vout removed, LVS still matched. Cause: no extracted device touches
the deep n-well. Fix: the ring carries a vout port label of its own, so a missing tie opens the port.

**The kit's well junction cannot stay in the drawn cell.**
Symptom: kit pw2dn diodes in the schematic fail LVS (none in the layout), added to the project's
netlist they fail signoff's extraction check, and a capacitance that scales with the corner cannot
be read. Fix: each p-well's capacitance to deep n-well is set in the netlist to the kit diode's
value at that well's mean bias in regulation at tt (273 to 340 fF), about 21 % low at ss_cold. The
kit's variant without series resistance (``pw2dn_noresistor``) runs in a three-stage transient at
ss_cold and ff_hot (0.091 and 2.75 uA against 0.115 and 2.72 uA with the linear value), but it
cannot enter the drawn cell's netlist either, so forward conduction during start-up is still not
simulated.

**Magic's p-well capacitance is a third of the kit's.**
Symptom: 97.6 fF a well against the kit diode's 273 to 340 fF, which read 2.27 uA at ss_cold for
the array row where the kit value gives 2.06 uA. Fix: the kit value is set in the netlist.

**Metal4 spacing errors.**
Symptom: 108 errors of rule met4.5a. Cause: top-plate columns widened under the generator's narrow
joints. Fix: the bar is joined through strips of the joint's width.

**Driver modelled as a resistor alone.**
Symptom: 1.32 uA at ss_cold on the array bench with a 70 ns RC edge (1.8 kohm), against 2.46 uA on
the driver bench. Fix: a ramp with the driver's edge behind its settled output resistance.

**Array over the area budget.**
Symptom: the drawn array alone was 0.334 mm2 against 0.25 mm2 for the IP, and the held-output pump
current at ss_cold was 2.44 uA in high range against 2.5 uA. Cause: with one MIM layer the units and
their spacing took about 0.21 mm2, and the flow still carried a provisional transfer fraction of
0.87 where the bench measures 0.817, so it asked for too little pump. Fix: a cap_mim_m3_2 unit is
stacked on every cap_mim_m3_1 unit. The stage node is the shared metal4 plate, shielded by the
phase on the metal3 and metal5 plates. The flow now takes 0.817 and 4 fF/um2 and asks for 44.1 pF
a stage and 1482 um of diode. We draw six 30 um units a chain (43.2 pF a stage) and 740 um of
diode a chain. Units of 28.6 um would need seven a chain, which three columns cannot hold, and
nine of them are estimated at about 0.30 mm2. The array is now 247,192 um2 (``signoff run
signoff/pump_array.toml -j 3``), and the held-output bench reads 2.65 uA in high range and
0.742 uA in low range at ss_cold (``signoff sim`` of ``pump_current``).

**MIM2 over a MIM1 contact.**
Symptom: with both units centred on one another, the metal4 of the MIM1 bottom-plate contact lies
1.16 um from the MIM2 plate, under the 1.34 um of cap2m.11. Moving the MIM2 plate away from it far
enough lets the MIM1 plate contact cross the MIM2 plate's edge, which only Magic's full rules report
(cap2m.8, seen on a scratch cell with a 1 um shift). Fix: the MIM2 unit is mirrored, so that its own
contact lies on the other side, and moved 0.2 um west. ccov +98 on the MIM1 unit pulls its plate
contact 0.59 um inside the MIM2 plate. Magic's full rules find no error in the array.

**Figures moved between identical runs.**
Symptom: the settling figure at ss_cold read 2.06 mV in one ``signoff run`` and 0.12 mV in the same
run on a clean clone, whose settling row then failed signoff's unit guard, and the efficiency
moved from 13.13 to 12.88 %. Cause: Magic writes the extracted devices in another order on every
run, and the bang-bang loop turns the simulator's changed summation order into different ripple
phases. Fix: the layout script sorts and renames the devices of the simulated netlist, and the
regulation bench declares ``settle_mv`` as printed in mV.

**Even finger count in a diode row.**
Symptom: met1.2 errors at the right end of every diode once the flow asked for 740 um a chain.
Cause: 74 fingers a row end on an anode strip, 0.05 um from the end of the middle gate line, where
67 fingers ended on a cathode. Fix: the middle gate line reaches the last anode strip.

Clock source
------------

**Dead time does not track the bias current.**
Symptom: 169 ns at ss_cold against 51 to 56 ns at ff_hot in high range (``deadtime``), against a
50 to 100 ns window. At ss_cold the delay line's node took 66 ns to reach half of vin and the detector
another 56 ns. Attempts, each run with ``signoff sim`` of the dead-time bench on a scratch copy of the
phase generator at ss_cold and ff_hot:

- a four times stronger detector pull-up: 135 ns and 24 to 29 ns;
- a four times wider sink switch: 151 ns and 56 to 60 ns;
- both: 121 ns and 41 ns;
- both with a 25 % larger delay capacitor: 138 ns and 47 to 52 ns.

Cause: the delay node is loaded mostly by MOS gate capacitance rather than its 2 x 2 um MIM
capacitor, and the sink switch and the detector's trip point move with the corner, so the spread
between the corners stays 80 to 118 ns. Fix: none yet; the rows stay open in ``signoff/pending``.

**A faster ring made ss_cold worse.**
Symptom: raising the switched mirror legs from 10 to 11 moved the high-range ring at ss_cold from
941 to 1005 kHz and into its budget, but the worst regulated output at ss_cold fell from 1.150 to
1.137 V and start-up no longer reached 1.1 V within 150 us (``signoff sim`` of ``regulate`` and
``startup``). Cause: the 170 ns dead time and the slow rising edges are a fixed cost in every half
period, so a shorter period leaves less time for transfer. Fix: the ring keeps 11 legs for its
budget; the dead time at ss_cold is the lever for the pump, and it is open.

**The ring's low range ran fast at ff_hot.**
Symptom: at ff_hot in low range the stage currents were 1.7 to 2 times the diode current and the
ring ran at 200 to 300 kHz. Cause: one lvt PMOS mirror unit leaks about 4.4 nA at zero V_GS at
ff, 70 C, comparable with the 12.5 nA low-range current. Fix: each ring stage has an always-on PMOS
mirror pull-up of current I against an NMOS switch that sinks 2I, so no lvt PMOS switch sits in the
starved path.

**Some multi-finger lvt geometries stop the run.**
Symptom: nfet W = 4 um, nf = 4 at L = 2 and 0.5 um, and pfet W = 4 um, nf = 4 at L = 0.5 um end with
"Vsat not positive" or "Pclm not positive". Cause: those bins of the kit's models. Fix: the cells
avoid those geometries, and mirrors use one repeated unit checked on an Id-Vgs bench.

**Ring read too early.**
Symptom: wrong low-range frequencies. Cause: the PMOS bias settles over about 25 us in low range,
since 12.5 nA drives about 1 pF of mirror gates. Fix: the ring bench measures after 40 us.

**Clock duty 41 % at ss_cold.**
Symptom: clk high for 41.1 % of the period at ss_cold and 61.8 % at ff_hot in high range (ring
bench), so at ss_cold one plate phase lasted 323 ns and the other 504 ns. Cause: the next stage's
NMOS switch trips near its threshold, not at mid-supply, so a stage's rise and fall take different
shares of its swing, and the share moves with the corner. Fix: the ring runs at twice the rate on
smaller timing capacitors into a static master-slave toggle stage, whose output toggles once a ring
period. Duty is now 48.0 to 50.2 % at the three corners in both ranges.

**Toggle stage lost a toggle in low range at ff, 70 C.**
Symptom: model_lo read 15.1 % at ff_hot in the first sign-off run of the toggle stage, because the
clock run's plates showed periods of 12.1 and 16.2 us among the normal 8.07 us, which the model
took as a 99 kHz clock. The ring bench alone, without drivers and pump, showed no loss. Cause: read
off a probe copy of the model's clock deck with the toggle stage's nodes saved, at a lost toggle
the slave's gate opened onto mb while the slave's own keeper still held s, and that keeper was as
strong as mb's inverter. mb was pulled half way, the master's keeper passed the wrong level back,
and the master flipped instead of the slave. Clocking the stage from two sharper inverters after
tapb alone made it worse (more losses, model_lo 10.0 %). Fix: both keepers are L = 2 um
inverters, several times weaker than the forward path, and the slave's keeper has its own inverter
rather than the strong one that feeds the master. The sharper clocks stay.

**Balanced starved stages.**
Symptom: with a PMOS input switch and stages starved alike on both edges, the high range ran at 520
to 750 kHz at ss_cold against 1320 kHz at tt (ratio 6.2), and the low range stuck at ff_hot with a
stage node at 0.49 V. Cause: the lvt PMOS threshold is close to vin at ss, 0 C, so the switch
conducts only near 0 V at its gate, and at ff, 70 C an L = 0.5 um PMOS leaks about 8 nA against the
12.5 nA sink. Fix: back to ratioed stages, with the toggle stage for the duty.

**Toggle stage 46.7 % at ss_cold.**
Symptom: duty 46.7 % at ss_cold with L = 1 um PMOS in the toggle stage's transmission gates. Cause:
the slave's rising edge passes through the gate PMOS, which opens only as its gate nears 0 V, 15 to
20 ns after the NMOS passes a falling edge. Fix: W = 2 um, L = 0.5 um gate PMOS; 48.0 to 48.4 %.

**Bias cut while halted makes runts.**
Symptom: opening the mirror diodes while halted brought the halted ring to about 1 nA at tt, but each
release gave 3 runts at ff_hot (stop_timing bench). Cause: vbp fell to 0 and vbr rose to vin while
halted, so after a release the ring ran several times too fast for about 0.5 us until the mirror
settled. Fix: the bias mirror runs while halted. The halted ring still draws its mirror current
(about 280 nA in high range at tt), so the ring at rest is listed in ``signoff/pending``.

**Header on the mirror's supply.**
Symptom: one series PMOS shared by the mirror diode and the stage sources dropped 32 mV at ss_cold
and gave 572 to 648 kHz. Fix: the stage sources stay on vin, and an always-on PMOS (W = 16 um,
L = 1 um) sits in series with the mirror diode alone. Its drop at ss_cold lifts the stage currents
above the diode's, which holds the high range above 950 kHz and the ratio above 9 there.

**Halt latch did not set at ss_cold.**
Symptom: the halted ring drew its running current (663 nA, ring bench) at ss_cold. Cause: read off
the waveform at the stop, the latch's window lasted about 90 ns, enable dipped to 0.33 V and
recovered, and the L = 1 um NOR PMOS was too slow to close the latch. Fix: L = 0.5 um PMOS in the NOR
and the enable pull-up, a W = 3 um pull-down stack, and the window read two gates after the last
stage.

Clock driver
------------

**Manual rerun disagrees with signoff.**
Symptom: running a signoff ``run.sp`` with plain ngspice gave a driver ratio of 61 % instead of 77 %,
with Eta0 warnings. Cause: signoff runs ngspice in compatibility mode "hs a". Fix: benches are rerun
only through ``signoff sim``.

**Negative driver charge.**
Symptom: ``q_driver_pc`` came out at -2.9 pC. Cause: a falling phase pulls the other plate below
ground, and that phase's NMOS then sources current from vss, which was counted as pump charge. Fix:
phase current counts as pump charge only up to the driver's supply current at that instant.

**Narrow PMOS fingers leak.**
Symptom: 1 um fingers, which give the most current per um at ss, 0 C, leak 168 pA/um at tt. Cause:
the 1 to 3 um bin leaks about seven times more per um than the 5 to 7 um bin. Fix: 6 um fingers.

**Plate high time shrinks at ss_cold.**
Symptom: the plate's high time fell to 375 of 425 ns and the output ratio to 70 %. Cause: in weak
inversion the rising path through the chain was 50 ns slower than the falling path. Fix: stronger
first-stage NMOS and second-stage PMOS and a weaker second-stage NMOS, so the two delays are 199 and
193 ns.

**Output current short of 97 % at ss_cold.**
Symptom: 79.5 % of the ideal-edge current at ss_cold (driver bench), against 97.1 % at tt. Cause: the
PMOS pull-ups work below threshold and the plate sags 15 to 30 mV during transfer. Fix: none, since
the rule sizes the last stage at tt; the start-up row carries the cost.

**Driver wells at vout in low range starve the edges.**
Symptom: with every driver PMOS body held at 1.25 V in low range, the dead-time bench at ss_cold read
a dead time of 8604 ns and 4757 ns of phase overlap (limits 100 and 0 ns). Cause: the reverse body
bias cuts the lvt PMOS current about 14 times at ss, 0 C (418 to 30 nA for one 6 um finger at
50 mV), and the 200 pF plate edges need the whole pull-up. A pull-up fast enough for 100 ns would
leak microamps at ff_hot. Fix: the well cell moves the drivers' well to vout only in low range and
where a leakage sensor, one 6 um finger of the drivers held off against a nanoamp sink mirrored
from vbn, reads the drivers leaking. It trips at ff_hot, and also at ff, 27 C and tt, 70 C in
probe runs outside sign-off, and stays at vin at tt and ss_cold.

**Shared driver well lifted by the pull-up's gate.**
Symptom: at ss_cold in low range the dead time rose from 66.3 to 81.5 ns and the plate fall from
30.6 to 40 ns, with the shared well 126 mV above vin just before the falling plate. Cause: the well
was held at vin by a 1 um keeper only, and the falling driver's 1920 um pull-up gate couples into
the well while the other driver pulls up, so the two plates' swings do not cancel. Fix: a 60 um
lvt NMOS tie from vin, gated from vout, holds the well within -26 to +24 mV; the dead time is back
at 65.2 ns.

Comparator
----------

**High current from vout at ff_hot.**
Symptom: 65 nA from vout in the run state at ff_hot. Cause: lvt PMOS at L = 0.5 um in the NOR and
second inverter leaked 31 nA at zero V_SG. Fix: L = 2 um on every lvt PMOS that is off in a static
state.

**Supply-valid pull-up too strong.**
Symptom: the pull-up carried 6.9 nA instead of about 1 nA. Cause: a 0.42 um lvt PMOS lies in another
width bin than the 2 um load it mirrors and is several times stronger per W/L. Fix: L = 20 um.

**Slow release with a large input pair.**
Symptom: release took 1.2 to 1.5 us with a 2/16 pair. Cause: in the stop state the vout-side device
sits deep in triode and hangs its gate capacitance on the output. Fix: pair area limited to 16 um2,
with the load carrying the offset area. A cascode was tried and was slower, with 13 mV of systematic
offset.

**Offset set by the load.**
Symptom: doubling the pair's area moved sigma only from 3.43 to 3.30 mV. Cause: in weak inversion the
lvt load's mismatch dominates. Fix: load W/L 2.5/6.

**False trip at low supply.**
Symptom: the trip bench first reported a trip at 0.17 V. Cause: stop counted as high above half of
vout, so 70 mV passed. Fix: the threshold is half of vref.

**Ramp delay of the first cut.**
The comparator bench on a 15 mV/us ramp (high range) and 1.5 mV/us (low range), each from the
output's resting level, gives 1.05/1.34 us (stop/release) at tt, 1.39/1.35 us at ss_cold and
0.81/1.62 us at ff_hot in high range, and 3.7 to 6.3 us in low range (``signoff sim`` of
``cmp_ramp``). The offset rows also miss at ss_cold (10.30 mV) and ff_hot (-13.98 mV low range,
-10.99 mV high range).

**Clamped second stage, recorded attempts.**
Each attempt was run by hand on signoff's generated decks with a scratch copy of the comparator, at
tt in high range unless named. A second stage (lvt PMOS on the 5T output against a 20 nA sink)
trips near the balanced level, and followers from its output clamp the 5T output.

- lvt NMOS stop-side follower 2/0.5: 0.54/1.52 us; with body effect it left the output 100 mV
  below the trip, and 51 nA from vout.
- The same follower 8/0.15, and the mirror's extra gate load removed: 0.76/1.58 and 0.76/1.54 us.
- A native nfet_03v3_nvt follower with a smaller second stage: 0.12/0.98 us, with about 6 mV of
  systematic offset, since the second stage trips 200 mV from the balanced level.
- Second-stage L of 1.5, 2.5 and 2 um: 0.46/0.70, 0.63/0.49 and 0.57/0.55 us; the last at ss_cold
  1.23/0.69 us and at ff_hot -0.04/0.71 us, where the standard PMOS run follower could not conduct
  at ss_cold and a third-stage PMOS leaked 21 nA at ff_hot (up to 71 nA from vout).
- lvt followers on both sides with a vout-referenced third stage on a current-source load: levels
  held at every corner, but 1.1 to 2.3 us at tt.
- A weaker native follower and a longer third-stage NMOS: 0.56/0.98 us at tt, but in low range at
  ff_hot the trip fell to 1.212 V and the current rose to 58 nA.

Cause: each clamp level is the 5T output plus or minus a follower's V_GS, which spreads with the
lvt PMOS threshold (0.27 to 0.72 V), while the next inverter's trip follows the NMOS threshold.
Shrinking the mirror to a sixth of its area gained only 0.08 us, so the mirror is not the main
delay. Fix: none of these held every row; the first-cut comparator stays.

**High-range delay over budget.**
Symptom: 0.51 to 0.95 us to stop and 0.79 to 1.12 us to release in high range, against 0.3 us
(``cmp_delay``). Cause: a 25 mV overdrive splits the 32.5 nA tail only about 65/35, and the mirror node
sized for offset has a time constant of about 100 ns. Fix: none yet; the rows are open in
``signoff/pending``.

**Third design round.**
Eight variants were run on a scratch copy of the comparator with ``signoff sim signoff/pump.toml
cmp_ramp cmp_delay cmp_trip --corner C --samples 0 --at high_range=R -j 3``, at tt in high range
unless named. Each figure pair is stop/release, on the ramp bench and then on the step bench. The
clamps of this round draw no current of their own from vout. The run clamp is an lvt PMOS from the
5T output into the tail node, with its gate set by a replica of the stage-2 PMOS and of the clamp in
series. The stop clamp is a PMOS diode from the stage-2 output back to the 5T output, so the output
settles at the stage-2 trip.

- Both clamps with the first-cut inverters, replica at 3.1 nA: 0.58/1.21 and 0.41/0.72 us. The run
  clamp left the output about 25 mV above the trip at the crossing, and on release the 10 nA
  stage-2 sink had to pull its output 0.5 V down to the second inverter's trip.
- A stronger run clamp (L = 0.7 um) and narrower stop-gate inputs, with a labelling slip that left
  the second inverter unstarved at L = 0.5 um: 0.39/1.42 and 0.37/0.78 us. The clamp now engaged
  at the trip level and took the release current.
- The run clamp switched off while stopped, by an NMOS into the tail, and the second inverter
  starved at 20 nA: 0.52/0.89 and 0.48/0.52 us, ss_cold 0.89/1.08 us, ff_hot 0.02/1.38 us with
  56 nA from vout while running. The switch did not turn on at ss_cold, and at ff_hot the clamp
  (L = 0.7 um) held the output below the trip of its L = 1 um replica, so the second inverter
  conducted. The starved second inverter also slowed the stop edge.
- Stage-2 sink straight on its output at 7.5 nA, run clamp at L = 0.35 um, replica at 1.85 nA: stop
  0.71 us before the crossing, release 1.34 us, and 0.14/1.02 us on the step. The clamp sat below
  the trip, and the sink's drains and an L = 2 um second-inverter gate loaded the stage-2 output.
- Clamp and replica of one geometry (three copies against two), stage-2 sink restored, stop clamp
  W/L = 1/0.5: 0.45/0.90 and 0.43/0.52 us, ss_cold 0.99/1.04 us, low range 1.85/3.18 us. At ff_hot
  stop rose at 0.88 V with 98 nA from vout, since the stop-clamp diode leaked into the stage-2
  output at zero V_SG.
- Stop clamp at 0.42/1 and the second inverter a replica of stage 2 starved at 40 nA: 0.53/0.90 and
  0.45/0.54 us, ss_cold 0.99/1.09 us, ff_hot 0.39/0.96 us, low range 2.16/2.98 us. The NMOS switch
  still failed at ss_cold. At ff_hot 53.9 nA came from vout while stopped (an operating point at
  1.32 V puts 10.4 nA in stage 2, 3.9 nA in the replica and 2.9 nA in the second inverter), and in
  low range at ff_hot stop came 4.0 us early.
- The switch as a PMOS from the output gated by stop, two clamp copies, stage-2 sink 7.5 and 2.5 nA
  by range: in high range 0.63 to 0.94 us to stop and 1.06 to 1.27 us to release over the corners
  (step 0.55 to 0.66 and 0.68 to 0.86 us), at most 48.8 nA from vout. In low range 3.24 to 3.55 and
  4.15 to 4.28 us at tt and ss_cold, while at ff_hot the trip fell to 1.231 V.
- The first cut with the output node made smaller, a 1/16 pair of the same 16 um2 and the starved
  inverter's NMOS at L = 0.15 um: 0.98/1.49 and 0.59/1.00 us. The pair's drain and the next gates
  are a small part of that node, and the weaker pair lowers the tail, which widens the release
  swing.

Cause: once the clamps hold the 5T output within tens of mV of the trip, the delay moves to the
stage-2 output. That node swings about 0.5 V on about 6 fF and is pulled down by a 7.5 to 10 nA
sink, so release stays near 0.9 us at tt, and a larger sink would flow in the stop state, where
the 50 nA row has no room left at ff_hot. The clamp follows the trip only when it and its replica
are identical devices, and the trip of a 0.42 um lvt PMOS moves from about 0.7 V at ss_cold to
1.1 V at ff_hot, the whole range over which the pair and the mirror stay saturated. Fix: none of
these held every row, and the first-cut comparator stays. ``cmp_offset`` and the regulation bench
were not run, since no variant held the comparator rows at tt.

**Fourth design round.**
This round kept the 5T output near the mirror's gate node (``mir``) instead of clamping it to a
follower's level. Each variant was run on signoff's own decks at tt in high range unless named,
and the offsets through ``signoff sim ... cmp_offset --samples 30``. Figures are stop/release on
the ramp, then on the step, with the trip and the current from vout (stop/run state).

- A symmetric NMOS clamp pair (diodes on the output and on ``mir``, one tail): with 4 units the
  ramp read -0.03/18.0 us and the trip fell to 1.2274 V; with 6 units 1.2146 V and no step edges.
- The clamp with an NMOS readout into a new node: 1.31/1.59 and 1.10/1.12 us at 52/51 nA; with a
  cross-coupled pair added, 1.86/1.58 us at 57 nA.
- The clamp with a PMOS readout of the output against ``mir``: 1.50/1.59 and 0.93/1.18 us, 56 nA.
- A mirror-referenced current comparison in place of the first inverter: 0.99/0.99 and
  0.59/0.60 us, but 91/112 nA; within the budget (a 0.42/1.5 readout) 1.05/1.84 us and 51.8 nA at
  ff_hot. On a 2.9/9 mirror the offsets held, but 55 to 62 nA at ff_hot, since the 0.42 um PMOS
  lies in another width bin than the mirror.
- Unreferenced clamps (an lvt PMOS diode from the output into the tail, an lvt NMOS follower from
  vout): 0.69/1.24 us, but the trip moved to 1.2593 V at ss_cold and to 1.021 V at ff_hot.
- A run clamp referred to ``mir`` by a replica: 0.49/2.40 us, trip 1.2422 V at tt and 1.2320 V at
  ff_hot. With replica clamps on both sides and a native follower: 3.19/2.33 us, trip 1.2552 V,
  because about 1 nA of clamp current at balance leaves a first-stage gain of about 6, so the next
  stage's trip error reaches the input.
- A matched second stage referred to ``mir`` (0.42/4): trip 1.2505 to 1.2512 V at every corner,
  1.36/1.68 us, 56 nA at ff_hot. An NMOS-pair second stage on the output and ``mir``: 1.56/1.38 us.
- A grid of mirror L (6, 7.5, 9 um) against the first inverter's PMOS L (1, 1.5, 2 um).

Fix: the mirror is 2.9/7.5 and the first inverter's PMOS 0.42/1.5, the fastest point of the grid
that holds the offset at every corner. The first cut's offset at ff_hot was a mean shift as much as
spread (mean -2.2 mV, sigma 3.7 mV in low range), because its inverter tripped 0.1 to 0.2 V above
the mirror node and left the pair and the load at unequal drain voltages. The trip, current and
offset rows now hold at every corner in both ranges (worst 3 sigma 9.34 mV, ss_cold, low range).
The delay rows still miss: 1.19/1.38 us on the ramp and 0.77/0.90 us on the step at tt, and
1.57/1.63 us worst on the ramp.

**The ramp delay is gm-limited.**
At tt in high range each side of the pair carries 16.5 nA (gm = 0.40 uS), so a 15 mV/us ramp
brings 6.0 nA/us into the 5T output, whose node is 8.2 fF (from a gain of 75 and a -3 dB point at
103 kHz in the noise bench's AC run). That node rests about 0.38 V from its trip, so it needs
sqrt(2 C dV/(gm S)) = 1.02 us, and the mirror node (102 fF on 0.29 uS, 350 ns) adds about 0.18 us:
1.20 us against 1.19 us measured (0.97 against 0.973 us at ff_hot). To reach 0.4 us the node must
rest within about 18 mV of its trip. A weak-inversion clamp changes its current e-fold per about
41 mV, so it cannot hold that distance without some 3 nA at balance, which drops the first stage's
gain to about 5 and lets the next stage's mismatch break the offset row. Raising gm instead would
take roughly 200 nA of tail, against the 50 nA from vout of which the stop state already uses 45 to
48.5 nA. The step rows share the floor: 10 nA at 25 mV of overdrive moves 8.2 fF through 0.38 V in
0.31 us before the mirror's lag. The six delay rows stay open in ``signoff/pending`` with these
four rounds as their record.

**Dip immunity comes from the comparator's slowness.**
The dip bench places a 15 mV, 40 ns dip 0 to 400 ns after the stop decision on the ramp. At every
corner in both ranges stop rose once and never fell (``signoff sim ... cmp_dip``). At ff_hot in
high range, the tightest case, the dip takes vout 1.8 mV below vref for about 35 ns and moves the
5T output by 14 mV, while the first inverter's output keeps rising. The immunity is the low gain
bandwidth of the 5T, not a hysteresis of its own.

**Comparator bench slips.**
The first dip deck raised vout instead of dipping it (the sign of its series source), and
ngspice's ``vector(10)`` holds 0 to 9, not zeros; both gave false edges. In the noise deck,
``.param`` values are not visible in ``.control``, ``meas`` does not run on noise plots and
vectors belong to one plot, so the deck uses ``.csparam``, ``set`` variables and indexing.

Wells
-----

The wells bench (``benches/wells.py``) replaces each linear p-well capacitor of the drawn array's
netlist with the kit's junction and runs start-up, the unloaded run and a range change.

**The kit's pw2dn_noresistor card stops ngspice.**
Symptom: the ss_cold start-up stopped with "Timestep too small" at 9.92 us. Cause: ngspice 45 aborts
once the card's sidewall junction passes half its sidewall potential in forward bias; a lone diode
on a slow ramp failed at 0, 27, 30 and 70 C, the bottom wall alone passed and the sidewall alone
failed. Tried in probe decks: Gear integration, ``itl4=100``, looser ``abstol`` and ``chgtol``,
``gmin=1e-10``. Fix: the area part stays on the kit card with ``pj=0``, and the kit's own sidewall
parameters move onto a second card in the bottom wall's place, which converges. The bench checks
the pair against the kit card at every corner and fails beyond 0.1 %.

**The first split card was off in forward current with temperature.**
Symptom: -2.7 % at 0 C and +4.2 % at 70 C against the kit card, exact at 30 C. Cause: ngspice's
temperature law for the sidewall saturation current uses an emission coefficient of one. Fix: eg
and xti are multiplied by n on the second card, which then matches to five or six digits. Currents
below 1 nA are not compared, since the second diode's own gmin shows at 14 pA.

**The first unloaded run was slow.**
Symptom: 600 cycles at a five-hundredth of the period took 897 s. Fix: a hundredth of the period,
and as few cycles as hold two whole pauses.

Model
-----

The model bench is ``model/model_bench.py``. Runs named "diagnostic" below were the bench's own
held decks rerun by hand with every stage node and p-well saved; they are not kept.

**Stage capacitance half its value.**
Symptom: at tt the model gave 4.23 uA against 6.62 uA in high range and 0.66 uA against 1.19 uA in
low range (``signoff sim signoff/pump.toml model --corner tt``). Cause: the bench read the stage
capacitor from the extracted netlist by its (node, phase) terminal order, and Magic writes each
stacked cap_mim_m3_2 with the phase first, so only the cap_mim_m3_1 half was found. Fix: the units
are found by their pair of nets in either order.

**Clock chain current ten times too high in low range.**
Symptom: 31.5 uA of the clock chain's own current in low range, where the held IP drew 13.7 uA in
all. Cause: under the trapezoidal rule the supply currents of the clock run rang by about 70 uA from
step to step, and the split of the drivers' charge into pump charge and their own is taken sample
by sample. Fix: the clock run integrates with Gear.

**alpha_T from the plate's edge was too small.**
Symptom: with alpha_T from the share of a falling plate edge that reaches the node (0.056 at tt),
the model was 18 % high in high range at tt (7.81 against 6.62 uA) and 3 % high in low range.
Cause: read off the nodes of the held array (diagnostic, tt), a node moves between the ends of its
two half periods by (plate move - q/C)/(1 + alpha_T) with alpha_T of 0.10 to 0.13, because the
p-wells and the diodes' own capacitance take their charge over the half period, not only during
the edge. Tried: alpha_T from the mean levels of the two stage nodes, which read 0.24 in low range,
where each node's waveform is far from symmetric (model 24 % low); and alpha_T solved so that the
model of a two-stage pump with held ends gives that pump's current, which read 0.018 because the
two end diodes dominate a pump of two stages (model 32 % high at tt). Fix: alpha_T from the charge
balance of both stage nodes at the ends of their half periods, with the plate's own move between
the same two instants.

**Model 11 % low in high range at ss_cold.**
Symptom: the model worked from the stage run of ``signoff sim signoff/pump.toml model --corner
ss_cold``, with the middle diode conducting only while phi1 is high, gave 2.29 uA against the
transistors' 2.56 uA. Cause: at ss_cold in high range the ring's duty leaves phi1 high for 323 ns and phi2 for 504
ns at half swing. Diodes that conduct in phi1's half end at 0.323 V and those in phi2's half at
0.309 V (diagnostic, ss_cold), and the fitted slope factor comes out at 1.05 to 1.08 where the
other corners give 1.2 to 1.3: the well switches see only the diode's own drop, so at ss, 0 C the
p-well rides up to 0.11 V above the cathode while the diode conducts, and the current falls faster
than the static diode's. Fix: the stage run is made once for each half, and the two fits and
alpha_T values are averaged. The model is then 9.3 % low in high range and 7.2 % low in low range at
ss_cold (same command), the closest rows to the 10 % limit. Not done: a model of the well's lag itself.

**The first p-wells kept the level that their history gave them.**
Symptom: at ss_cold in high range the whole IP held at 1.2 V gave 2.896 uA after a start from 0 V
(``model_start``, cycles 150 to 300) and 2.588 uA from the stage preset (``model``, cycles 30 to
40), against the model's 2.388 uA: 17.5 % and 7.7 % (``signoff sim signoff/pump.toml model_start
--corner ss_cold`` and the same for ``model``, on 581efdb). Cause: the first diode's anode is vin,
so the switch that ties its p-well to na[1] (and nb[1]) had no more than vin less na[1] on its gate,
0.33 to 0.41 V, under the lvt threshold at ss, 0 C. The well floated and drifted over
milliseconds. After a start-up it sat up to 0.33 V above na[1] while the diode conducted, so the
first diode had forward body bias (the array alone on pulse phases at ss_cold, 300 cycles, an
exploratory deck: wa[0] at 0.55 to 0.68 V after a start, 0.38 to 0.52 V from the preset).
Tried: the same switch gated from the other chain's first node (nb[1] for chain A), about 0.53 V
of drive. The well still drifted by 0.1 V in 200 us, from either start. Fix: the switch takes its
gate from the chain's second node (na[2], nb[2]), which is high while na[1] is low, about 0.65 V
above na[1] at ss_cold. The layout script draws the first diode in a cell of its own whose switch
gate is led on metal2 over the second diode to the na[2] strap. From the preset the whole IP then
settles by about cycle 60 and reads 2.600 uA from cycle 100 to 300, and 2.589 uA after a start from
0 V (held decks rerun by hand with every p-well saved, ss_cold). The model bench's held run still
read the first wells on their way down from the operating point at cycles 30 to 40 (2.728 uA, 12.3 %
from the model), so it now counts cycles 80 to 100.

Crossings
---------

**Ring frequency outside its window at the crossings.**
Symptom: 1335 kHz at ss, 70 C and 0.55 V, 1377 kHz at ff, 70 C with the passives low, and 846 kHz
at ss, 0 C with the passives high, against 950 to 1250 kHz (``make crossings``). Cause: the stage
delay follows the ring's MIM capacitor and falls with temperature at a fixed bias current, and the
sign-off corners pair the two so that they partly cancel. Fix: none yet; the case is listed in
``signoff/pending``.

**Plate gap short at ff, 70 C.**
Symptom: 5.0 ns in low range at 0.55 V, and -245.9 ns in high range at 0.65 V with the passives
low, where one plate crossed 10 % of vin about 280 ns before its edge (``make crossings``). Cause:
at 0.55 V the dead time of at most 29.8 ns leaves the plate edges less than 10 ns; the early
crossing is explained in the next note. Fix: none yet for the low-range gap; it stays listed in
``signoff/pending``.

**Negative plate gap at ff, 70 C, 0.65 V with the passives low.**
Symptom: the dead-time bench read -246.8 ns in high range there (``signoff sim
benches/crossings.toml deadtime --corner ff_hot_passives_low --at vdd=0.65 --at high_range=1``),
with a 287 ns rise. Cause: read off a probe copy of the deck with a sense source in each plate
line, the low plate rises to 0.137 V (21 % of vin) for about 5 ns just after the other plate
rises, because that plate's transfer current (about 5 mA at its peak) returns through the low
plate's 600 um pull-down. At this crossing the ring runs at 1377 kHz with one phase high for only
245 ns of its 726 ns period, so that bump fell within a quarter of the deck's nominal 1 us period
before the handover, where the bench searched for the rising plate's 10 % crossing. Fix: the bench
searches the rising plate from the falling plate's 90 % crossing; it now reads 34.8 ns there.
