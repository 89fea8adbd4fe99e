Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand arithmetic
against the specification. A second reading of the same plan added cases 12 and 13. The table
keeps each failing case, its severity, the fix taken and the test or run that covers it. A
status of *open* means the covering run exists but does not yet pass at every corner, and
*not run* means the part it needs is a later stage's. A review of the landed first stage added
cases 14 to 21. The statuses and their figures come from the runs that the README's results
table names, the clean-clone ``.ci/run`` of commit ``559f131`` on 2026-12-22, except where a
status names another run.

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
     - met; d is 7.4 to 7.7 LSB against D = 7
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
     - open: shots after a shot run slow against the first (0.039 to 0.056 % at tt, ss_hot and
       ff_cold, 0.082 % at ss_cold). The cause is the samplers' floating tails, and a tail
       precharge gave 0.0013 % at tt and 0.0043 % at ss_cold in ``signoff sim`` runs of a
       branch that is not in the circuit yet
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
     - close_stop bench at tt and ss_hot (project row close_stop_codes); start_stop bench at
       every corner.
     - met: every stop from 0 to 1 ns after start gives its code at tt and ss_hot, and the
       normal shot after them reads right
   * - 19
     - A fixed CMOS halt delay against a window that follows rppd spreads about 11 LSB over the
       passive crossings, against a 6 LSB window.
     - serious
     - The halt flop is fed from the stop latch, which shortens the stop's way to the
       retiming edge, and stays on the stage-2 tap. MCML latches on the stage-3 clocks were
       tried and put the converter's delay after the retiming (see the design notes).
     - halt bench at every corner (rows halt_crossings, halt_runts, halt_partials) and at the
       passive crossings.
     - open: no runt, no partial excursion and at most two crossings at the corners and at
       the six range crossings (``signoff sim`` of the crossings configuration on the working
       tree that became commit ``559f131``), except three for one stop phase in eight at ss_cold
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
