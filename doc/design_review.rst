Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand arithmetic
against the specification. A second reading of the same plan added cases 12 and 13. The table
keeps each failing case, its severity, the fix taken and the test or run that covers it. A
status of *open* means the covering run exists but does not yet pass at every corner, and
*not run* means the part it needs is a later stage's. A review of the landed first stage added
cases 14 to 21, a review of the landed second stage cases 26 to 29, and the plan of the
third stage cases 22 to 25 and 30 to 32, whose statuses come from the clean-clone run of
commit ``6a08e67``. Runs of the landed converter at further conditions added cases 35 to 37.
The statuses and
their figures come from the clean-clone ``.ci/run`` of commit ``559f131`` on 2026-12-22,
except where a status names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The coarse count steps at stage-3 crossings while the fine index counts from the
       closer, so at four of six start phases a 1 ns and a 21 ns shot differ by 6 LSB too many.
     - serious
     - Assemble in one phase frame: code = 12 m + f, with the lap count m from a prescaler
       placed against its own crossing (equal to 6 (N_A + N_B) + ((f - 3) mod 6) - 3).
     - Logic test case 1 (every fine index on both sides of each crossing); span and shots
       benches.
     - met at every corner (span) and at tt (shots)
   * - 2
     - A prescaler read while its state bits change gives a count one low about one shot in
       twelve, because its delay d from the crossing was ignored.
     - serious
     - Trust a prescaler only where the fine index is 2 or more phases from its crossing plus
       the fixed design value D; derive the other. D is set from the measured d.
     - Logic test cases 2 and 2b (stop swept in quarter-LSB steps at d = D - 1.75 to
       D + 1.75); prescaler bench prints d at every corner (project row prescaler_delay,
       5.5 to 8.5 LSB).
     - met; d is 6.80 to 6.93 LSB against D = 7 (signoff sim runs of commit bd336be)
   * - 3
     - One small tap buffer driving eight latch clock pairs leaves a third of the swing at the
       fast corner.
     - serious
     - A tap buffer on every phase for equal loading, and a two-stage clock driver for each
       prescaler.
     - Prescaler bench at every corner, including a 220 ps clock at ff_cold, printing missed
       counts and clock swing.
     - met; clock time constant still over 30 ps
   * - 4
     - A second stop, a start after stop or a stop before start resamples or restarts the ring.
     - serious
     - A stop flop in start_stop that only a stop while running can set; it holds the sampler
       clock and blocks the run flop until arm falls.
     - Logic test case 3a; start_stop bench (wrong events).
     - met in block and logic tests; not yet in a whole-converter run
   * - 5
     - A halt that meets a feedback edge cuts a closer transition short and can clock a
       prescaler with a runt.
     - serious
     - Retime the halt on a converted ring phase so run falls while the closer's feedback holds
       the idle level.
     - Halt bench: stop swept over one ring period at every corner, counting closer runts
       (project row halt_runts).
     - open: no runt at the four CI corners, but run can still fall 2.8 LSB early at ff_cold,
       and make crossings found 1 runt at ss transistors with bcs passives (case 19)
   * - 6
     - A constant offset from the closer to stage 3 and from the start and stop paths fails an
       absolute 2 LSB row.
     - minor
     - Subtract the constant in assembly; compare each shot with the 1 ns shot, so the offset
       cancels. The shots bench prints the offset.
     - span and shots benches (offset_lsb).
     - met at tt
   * - 7
     - Input pairs sized small for speed give a worst DNL bin near 0.56 LSB.
     - serious
     - Size the samplers for offset (1 um2), keep the ring pair at 1.3 um2, then set the
       current. Crossing slopes of about 9 V/ns make an offset cost about 0.005 LSB per mV.
     - fine_dnl over the 20-sample mismatch run.
     - met, worst bin 0.25 LSB
   * - 8
     - The model takes schematic block delays but is compared with an extracted ring.
     - serious
     - Block runs use the netlists that signoff simulates, at the same corner; five stage
       delays plus the closer's own.
     - model bench.
     - not run (the model is a later stage's)
   * - 9
     - The benches add up to more CPU time than a 30-minute CI run allows.
     - serious
     - Measure every bench's CPU time and keep the table in the README.
     - README CPU table, from the CI log.
     - open: the extracted ring slows every bench that includes it two to three times, and the
       CI run takes over an hour (README)
   * - 10
     - The corner stack brings the slow-corner LSB close to the 25 ps stretch target.
     - minor
     - Print the stretch row as unmet with its figure if it is missed.
     - ring bench at ss_cold and ss_hot.
     - unmet: 32.4 ps at ss_cold and 33.3 ps at ss_hot on the extracted ring, printed as a
       stretch row
   * - 11
     - The 12-bit ripple settles in 4.7 ns at the slow corner.
     - minor
     - None needed; the logic waits two 5 ns cycles after it sees the stop.
     - Logic wait count; flow timing.
     - flow not run
   * - 12
     - After stop the ring runs on through the retiming wait, the retiming flop and the last
       lap. At the slow corner that can be four or more counts of one prescaler, so the final
       state equals the sampled state, no wrap is seen and the code is 48 LSB high.
     - serious
     - Budget at most three counts of each prescaler from stop to a static ring at every
       corner and stop phase, retiming included.
     - Halt bench prints the worst count of crossings after stop (project row halt_crossings,
       at most 3); logic test case 3b covers 0 to 3 counts after stop.
     - met at every corner in the halt bench
   * - 13
     - A reset released before the replica bias settles registers the prescalers' start
       states from latches that have no valid swing yet, so the first code is off by 12 LSB
       per count.
     - serious
     - rst_n must stay low until 2 us after the supply and ibias are stable; stated in the
       port table.
     - The shots bench starts from a 1 us supply ramp and releases rst_n 2 us after it; its
       four codes are within 0.47 LSB.
     - met at tt
   * - 14
     - At 1.08 V the ring tails sit at 0.19 to 0.26 V (ss_cold) with vbn at 0.66 V and leave
       saturation at every crossing, so lsb_supply reads 6.3 % at ss_cold and 9.5 % at ss_hot.
     - serious
     - Every tail unit is 6/0.5 um per 50 uA, the replica's reference tail sits under a copy
       of its input device so both currents follow the supply alike, and the swing rises about
       3 % over the supply range.
     - ring bench (project row tail_margin, the lowest tail node less 2 ID/gm from the gm/ID
       table); ring_supply at every corner.
     - met: lsb_supply 2.60 % worst (ss_cold) and tail margin 6.3 mV at ss_hot on the extracted ring
   * - 15
     - The closer's tail falls to 0.157 V and the latch tails carry 74 % of their current at
       ss_cold.
     - serious
     - The closer's run device is 32 um with a small runb side; the latch clock pair is 6 um
       and the clock driver's level drop is 25 mV.
     - ring bench (tail_margin includes the closer); prescaler bench prints the latch tail;
       make crossings.
     - met in the ring bench (closer tail included) and the prescaler bench; the closer's margin at ss_hot is thin
   * - 16
     - The ring period depends on the prescalers' states at start (0.23 %), so codes from a
       quarter-LSB stop sweep are not monotonic.
     - serious
     - The ring's tails take vbn straight from the pin diode, and the blocks that switch with
       the prescaler states take a filtered copy of their own.
     - period bench (project rows period_shot_difference and period_start_states); make
       sweep_stop.
     - met: with the samplers' tail precharge, 0.0008 to 0.0050 % at the four corners
       (clean-clone run of ``0fe3a9f``)
   * - 17
     - The period drifts 0.15 % over the first 60 ns of a shot, so long shots read several LSB
       off.
     - serious
     - A 3.4 fF capacitor from run to vbn returns the charge that the tails' drains pull from
       vbn when the ring starts.
     - period bench, 210 ns shot (project row period_drift).
     - met: drift 0.005 to 0.009 % at the four corners
   * - 18
     - A stop within about 0.25 ns of start is lost and the next shot reads wrong.
     - serious
     - A stop latch replaces the stop flop. A stop edge sets it while launch is high, and
       launch follows start through one gate from the run flop's master node.
     - close_stop bench at tt, ss_hot and ff_cold (project row close_stop_codes); start_stop
       bench at every corner.
     - met: every stop from 0 to 1 ns after start gives its code at tt, ss_hot and ff_cold,
       and the normal shot after them reads right (clean-clone CI of commit c701647)
   * - 19
     - A fixed CMOS halt delay against a window that follows rppd spreads about 11 LSB over the
       passive crossings, against a 6 LSB window.
     - serious
     - The halt flop is fed from the stop latch, which shortens the stop's way to the
       retiming edge, and stays on the stage-2 tap. MCML latches on the stage-3 clocks were
       tried and put the converter's delay after the retiming (see the design notes).
     - halt bench at every corner (rows halt_crossings, halt_runts, halt_partials) and at the
       passive crossings.
     - open: with the converter's core in the halt bench and a strong keeper in the halt
       master, no runt, no partial excursion and at most two crossings at tt, ss_cold and
       ff_cold, and three for one stop phase in eight at ss_hot (``signoff sim`` on the working
       tree that became commit ``0fe3a9f``); the range crossings of the halt bench have not
       been run again on that circuit
   * - 20
     - Two of four 1 mV decisions are unfinished at ss_hot.
     - minor
     - A reset device equalises the regenerative nodes, which removed the memory of the last
       decision that overturned 1 mV inputs at ss_hot.
     - strongarm bench at every corner (project row sampler_resolution).
     - met: no wrong decision at any corner
   * - 21
     - The extracted ring's routing has about 7 fF a phase of room at ss_hot, and a straight
       ring needs twice that.
     - serious
     - The ring is folded into two rows of three with equal 17 um phase routes.
     - Extracted ring at every corner (lsb, lsb_supply); ring configuration's wiring_fF.
     - met: extracted LSB 33.25 ps at ss_hot, within 35 ps; ring wiring 290 fF against a 320 fF goal
   * - 26
     - Figures move with the step control: 0.5 % with a 10 ps step limit and 1.9 % with trtol 7
       on the schematic ring at tt.
     - serious
     - The ring-type benches run a 1 ps limit, 0.015 % from 0.5 ps at the four corners, and
       fine_dnl takes its crossings at 1 ps. In the whole converter trtol sets the ring's
       speed, so the code benches run trtol 0.3 (0.09 % from 1 ps at tt) with long idle
       steps, and the period and drift benches keep trtol 1, within 0.0015 % of 2 ps.
     - step-control study in the design notes (``signoff sim`` runs at 0.05 to 30 ps and
       trtol 0.1 to 7, span at four corners).
     - open: codes equal the 2 ps run at tt and ss_cold and read one lower at ss_hot and
       ff_cold, and the 1 ps run reads one higher at tt (converged_codes in the open list)
   * - 27
     - The ring bench and the converter's ring differ by 1.1 % at tt once converged (30.19
       against 29.86 ps), so a model fitted to one misses the other.
     - serious
     - One phase load cell on every phase, and a ring fixture that is the converter's analog
       core without its logic, in every bench that needs the ring.
     - ring bench at 1 ps against the span bench's 21 ns shot at 2 ps and trtol 7, at the
       four corners.
     - met: 0.03 to 0.05 % apart (29.843 against 29.856 ps at tt, 32.894 against 32.904 ps
       at ss_hot)
   * - 28
     - The LSB spreads 2.1 % (one standard deviation) over mismatch at tt, so a slow die at
       ss_hot passes 35 ps.
     - serious
     - Project row lsb_mismatch holds every sample of a ten-sample run at ss_hot. The replica
       bias sets the spread (0.17 % with its mismatch off). A replica of eight units was tried
       (1.40 % over ten samples, 0.65 mW more) and is not in the circuit.
     - ring bench at ss_hot, ten mismatch samples.
     - met: 32.31 to 34.02 ps (standard deviation 1.7 %), 0.98 ps of margin
   * - 29
     - CI takes 65 minutes and 445 run-minutes before stage 3 adds its benches.
     - serious
     - fine_dnl searches the sampler offsets, close_stop starts from the operating point,
       the period bench is split in two, the whole-converter decks use KLU, the ring benches
       run a 1 ps limit, and the whole-converter decks take long idle steps (300 ps in the
       code benches, 30 ps in period and drift), the prescaler counts at 2 ps and the
       sampler offset search takes six steps.
     - ``tools/bench_times.py`` on the clean-clone run.
     - open: 42.7 minutes and 302 run-minutes on commit ``889daad``, and 46.5 minutes and
       331 run-minutes on ``8a20c31`` (period and drift back at 30 ps) with other jobs on the
       machine, longest run 28.6 minutes (ci_budget in the open list)
   * - 22
     - The ring bench and the span bench read the LSB of the same ring in different loading
       and step control (30.19 against 29.95 ps at tt on the extracted ring, 29.86 ps
       converged).
     - serious
     - The model bench simulates the ring bench's fixture, the converter's core, in the same
       command and at the same 1 ps step limit as its block fixtures.
     - model bench at the four corners.
     - met: the ring in the model bench reads 29.844 ps at tt, the ring bench's 29.843 ps
   * - 23
     - Stage delays taken from the drawn ring itself would make model_agreement zero by
       identity, and its fault could never be caught.
     - serious
     - The stage and closer delays come from fixtures of the drawn stage and closer alone,
       each driven by stages and loaded as in the core, and the route between cells from a
       route-only cell extracted on its own.
     - model bench; planted fault kick_capacitor_size (a slip in the core that the fixtures
       do not hold).
     - open: 0.02 to 0.42 % over the corners; the fault crashes the bench at ss_cold
       (fault_model_circuit in the open list)
   * - 24
     - The logic's 98 registers on ``clk`` draw about 0.9 mW, not the planned 0.5 mW, and no
       single bench adds it to the transistor power.
     - serious
     - The readout registers take a gated clock while the converter waits for a stop. A goal
       adds the flow's logic power to the power row's figure.
     - flow bench (power report at a conversion's activity, an estimate); goal
       converter_power_mw.
     - met: 0.376 mW of logic, 10.80 mW in all (clean-clone CI of commit c701647)
   * - 25
     - The ripple counters' first flip-flop runs at up to a quarter of the ring rate (about
       0.9 GHz at ff_cold) but exists only as RTL in the whole-converter runs.
     - serious
     - The first flop of each counter becomes the kit's flop at transistor level in the
       whole-converter decks.
     - span and full_scale at ff_cold.
     - open: not yet in the landed decks (ripple_flop_transistors in the open list)
   * - 30
     - Fixtures without the core's 5 fF phase runs make a model 6.9 % short of the ring at
       ss_hot.
     - serious
     - Every phase net of the fixtures carries the core's phase load cell, the run, the tap
       buffer and the sampler.
     - model bench at the four corners.
     - met: 0.02 % at ss_hot
   * - 31
     - A route read from the ring's own extraction copies the ring's slips into the fixtures
       and counts the cells' output tracks twice (about 7 fF, some 17 % of LSB).
     - serious
     - The route between two cells is a cell of its own (ring_routes), drawn by the layout
       script and extracted alone.
     - model bench; planted fault kick_capacitor_size.
     - met
   * - 32
     - A clock declared at each counter's tick leaves the 22 ripple bits and both carry flops
       unconstrained in OpenSTA, so the slack rows would pass on untimed logic.
     - serious
     - A generated divide-by-2 clock on a kept kit inverter after every ripple bit, the
       ripple clocks and ``clk`` in asynchronous groups, and a project row that holds the
       count of unconstrained endpoints at 0.
     - flow bench (flow_unconstrained).
     - met: 0 unconstrained endpoints
   * - 35
     - A stop edge within 0.1 ns before start is ignored, so the shot overflows (tt), or
       read high (ss_hot).
     - minor
     - None. The documents require stop edges after start.
     - Stops before start at tt and ss_hot, outside CI.
     - documented
   * - 36
     - At ff_cold a stop with start sampled the idle ring and read code 11.
     - serious
     - Index 11 with nothing counted by prescaler B reads code 0.
     - close_stop bench; logic test case 1c.
     - met at four corners (runs of e6207fd)
   * - 37
     - At 85 C, 1.08 V, bcs passives, a 243 to 266 mV resting clock lets prescalers
       oscillate; span 469 LSB off.
     - serious
     - Ten-unit driver output stage, at least 309 mV at rest.
     - idle_state_changes, every corner and crossing; span crossing case.
     - met
