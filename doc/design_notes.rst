Design notes
============

Each note gives a failure met while designing, its cause and the fix. Figures come from
``signoff sim`` runs of the named bench at the named corner.

Ring and bias
-------------

Replica OTA could not reach the load bias at ss_cold
   The first replica loop used an NMOS-input OTA sensing the replica output at vdd - 0.3 V,
   with triode loads of 2 um per 50 uA. At ss_cold that input sits at 0.78 V and the loads
   needed vbp near 0.28 V, below the OTA's output range. A PMOS-input OTA with halving
   dividers came next (see the supply note below), and the present loads need vbp of 0.32 V
   at ss_cold, which the NMOS-input OTA reaches.

Replica loop closed with positive feedback
   The first netlist put the replica on the OTA's output side, so a low replica output raised
   vbp further. The replica now drives the mirror side.

Ring did not oscillate at 0.3 V swing
   With 0.3 V swing and 2 um of load PMOS per 50 uA, the stage's DC gain was 1.1 and the ring
   decayed after a few periods. The loads sat close to saturation, so at the crossing each
   side dropped only 0.095 V and the small-signal load was well below 0.3 V / I. The swing is
   now 0.4 V.

Ring died at ff_cold with PMOS loads alone
   With 0.4 V swing, a 12 um pair at 600 uA and 0.8 um of PMOS per 50 uA, the stage gain was
   1.22 at tt but 1.13 at ff_cold, below the 1.155 that six stages need. There the loads'
   overdrive is close to the swing, so they are nearly saturated at the low level and soft at
   the crossing. A wider pair raised the gain but cost 4 ps of LSB at tt. Each load is now an
   rppd of 1 kohm, which carries two thirds of the current, beside a triode PMOS that the
   replica trims. The stage gain is 1.58 at tt and 1.49 at ff_cold with a 10 um pair.

Tail reference not connected
   The ibias diode and the distributed vbn were separate nets in the first netlist, so vbn
   floated at 0.24 V. An rppd and cmim filter now joins them.

LSB moved 7 % over the supply range
   With a ground-referenced OTA (PMOS input, NMOS mirror) vbp has to move about 0.19 V between
   1.08 V and 1.32 V, and the OTA's gain of 13 to 27 (the kit's devices give gm/gds of only 20
   to 35 at L = 1 um, see doc/tables) let the replica swing fall 1.7 % while the reference drop
   rose 4.4 %. The load resistance therefore fell with the supply, and the LSB with it (7.4 %
   at tt). Longer tails (L = 2 um) made it worse (10 %), because they leave saturation at
   1.08 V. The OTA now has an NMOS input pair and a PMOS mirror, so its balance point and the
   load gate both sit a fixed drop below vdd. The replica error is under 6 mV at every corner
   and the LSB moves 3.8 % over the range at tt.

Loop phase margin at the fast corner
   A 40 um square compensation capacitor with 8/4 um mirror devices gave 54.5 degrees at
   ff_cold in the first loop. The present loop has 81 to 92 degrees with a 30 um square
   capacitor.

Tails left saturation at 1.08 V
   At ss_cold the ring tails (24/1 um at 600 uA, 2 ID/gm near 0.33 V) sat at 0.19 V at the
   crossing, and lsb_supply read 6.3 % at ss_cold and 9.5 % at ss_hot (ring_supply bench).
   Wider tails alone (48/1 um, then 72/0.5 um) brought it only to 5 to 6 %, and even ideal
   tail currents left 2.6 % at ss_cold and 5 % at ss_hot (scratch ring runs at both supply
   ends). The remaining cause was the replica. Its reference tail sat at vdd - 0.4 V while
   the replica tail sat a pair's Vgs below vdd, so at 1.08 V the two currents no longer moved
   together and the loop set a load 13 % higher at ss_hot. Every tail unit is now 6/0.5 um
   per 50 uA, the reference tail sits under a copy of the replica's input device, and a
   300 um rppd from the reference node to ground lets the swing rise about 3 % with the
   supply, because the stage delay still falls with the supply through junction capacitance.
   The static swing dropped to 0.36 V. lsb_supply is now 0.8 to 2.9 % (ring_supply at the
   four corners).

Closer tail below its knee at ss_hot
   With tails of 72/0.5 um the closer's tail node fell to 0.182 V at ss_hot against a
   2 ID/gm of 0.218 V, because the run switch (12 um) drops about 60 mV in series. A 30 um
   run pair with a balancing off device on outp fixed the tail but put 30 um of drain on each
   closer output, and the extracted closer then took 37 to 43 ps against a stage's 28 to 34
   ps (closer_delay bench), a fine bin 0.3 LSB wide. Only the run side carries the ring's
   current, so it is now 32 um, while the runb side, which only holds the idle state, and
   the balancing device are 6 um. The closer is now 1.10 to 1.12 times a stage's delay, and
   the tail keeps 4 mV over its 2 ID/gm at ss_hot (ring bench, tail_margin). The margin is
   thin, and the figure uses 2 ID/gm, which overstates the knee in moderate inversion.

Period drifted after start
   The ring tails' drains fall when the ring starts and pull vbn down by about 2 mV through
   their overlap capacitance. The pin diode restores it over 10 to 20 ns, and the period fell
   0.3 % over the first 60 ns (period bench at tt, and scratch runs of the ring alone). The
   error that the period integrates is that charge over the diode's gm, whatever the
   decoupling. An eight-unit diode fed by a PMOS mirror held the drift near 0.03 %, but the
   mirror's output conductance let the ring current follow the supply, and lsb_supply rose to
   4 to 6.7 %. A cascoded copy with long PMOS devices still gave 7.2 % at ss_cold, so both were
   dropped. A 3.4 fF capacitor from run to vbn now returns the charge at the moment the ring
   starts, and a 60 ns shot of the ring alone drifts under 0.04 % at all four corners.

Prescaler blocks kicked the ring's bias
   In the whole converter the drift stayed at 0.18 % and shots from different prescaler
   states differed by 0.07 % (period bench at tt), because the prescaler blocks' filtered
   bias hung on vbn through 10 kohm, and their kicks after start reached the ring over tens of
   ns. Their bias is now copied through a PMOS mirror into a diode of its own, and a 60 ns
   shot drifts 0.006 % (scratch period run at tt). The period bench's 210 ns shot now drifts
   0.004 to 0.008 % at the four corners (signoff sim runs named in the README). Shots that
   start 80 ns after another still run 0.04 to 0.08 % slow against the first shot after
   reset, which stays open.

Closer node left floating between shots
   The first shot after reset ran 0.04 to 0.05 % faster than shots that start about 75 ns
   after a halt (0.0505 % with the schematic ring, 0.0423 % with the drawn ring, scratch copies
   of the period deck at tt on commit d57eb18 with the closer's nodes saved). While run is low
   the closer's run device is off, and the node between it and the feedback pair (upper) is
   charged only by the feedback device that is on, so it sits at 1.09 to 1.10 V after the
   operating point and at 0.91 to 0.92 V 75 ns after a halt. A 4 um NMOS on runb from upper to
   the closer's tail was tried (branch work on commit 85a0349, not kept). It held upper at
   0.551 V before every start, yet the shot difference stayed at 0.043 % at tt and 0.072 % at
   ss_cold (period bench, extracted ring), so upper was not the cause. The device also drew
   current through the feedback device that was on while halted, which moved the halted tails
   (closer 0.344 to 0.404 V, stage 1 0.411 to 0.368 V) and the start kick on vbn, and the
   period then drifted 0.067 % at tt and 0.059 % at ss_cold. Scratch runs at tt show the fine
   samplers' input-pair tails, which float while clk_s is low, 0.1 V lower at later starts
   than after reset, which leaves the pairs further into conduction and loads every phase
   more.

Fine samplers' floating tails slowed later shots
   The StrongARM tail node floats while the sampler clock is low. After a decision it starts
   near ground and recharges through the input pair over tens of ns, so at the next start the
   pairs still conduct and load every ring phase with more gate capacitance than after reset.
   A 0.5 um PMOS that precharges the tail to vdd while the clock is low puts the pairs at
   cut-off before every start. It was first tried on a side branch, whose commit was not kept,
   and then put into the sampler cell as it stands (commit ``701e671``). On that circuit the
   period bench read a shot difference of 0.0013 % at tt, 0.0043 % at ss_cold, 0.0057 % at
   ss_hot and 0.0053 % at ff_cold (against 0.039 to 0.082 % without it), and a drift of 0.004,
   0.006, 0.013 and 0.008 %. The strongarm bench resolved every 1 mV decision at the four
   corners, and span and close_stop read right at tt and ss_hot (``signoff sim`` runs of
   commit ``701e671``).

Ring benches read another ring than the converter's
   The ring, ring_supply and ring_period benches ran the ring from a 50 ohm run source with
   copies of the core's phase loads, and the halt, fine_dnl and stage_delay benches each had
   their own copy. The ring fixture lacked the run-to-vbn kick capacitor, the prescaler blocks'
   bias mirror and the core's control, the halt bench lacked the 5 fF phase runs, and the
   stage and closer benches lacked them too. The ring bench read 30.19 ps at tt against
   29.86 ps for a converged converter shot. The phase loads are now one cell,
   ``spice/phase_load.sp`` (the run, a tap buffer and a fine sampler), which the core places on
   every phase and the stage and closer benches place on their outputs. The ring fixture is
   the converter's analog core without its logic, armed and started through its own control,
   and the ring, ring_supply, ring_period, prescaler, halt and fine_dnl benches include it. The
   ring bench now reads 29.84 ps at tt, 31.99 ps at ss_cold, 32.89 ps at ss_hot and 27.60 ps
   at ff_cold, the tail margin 4.1 mV at ss_hot, and the stage delay with its 5 fF runs
   33.6 ps at ss_hot against 30.3 ps before (``signoff sim`` runs of the working tree).

LSB spread over mismatch set by the replica unit
   Over ten mismatch samples the ring bench read 32.78 to 34.46 ps at ss_hot (standard
   deviation 1.67 %) and 29.69 to 31.51 ps at tt (2.05 %) on commit ``701e671`` with the old
   ring fixture. With mismatch switched off in every replica-bias device (``mm_ok=0`` in copies
   of the sample decks) the ten samples at ss_hot spread by only 0.17 %, so the bias sets the
   spread and the ring, taps and samplers barely do. From 200 operating-point copies of the
   bias at ss_hot, the single replica tail gives 1.41 %, the replica load device 1.05 %, the
   reference tail 0.94 % and the pin diode 0.62 %, and the resistors, the OTA pair and the
   replica pair 0.3 to 0.4 % each. A replica of eight units and a reference of four, with the
   tracking resistor at a quarter of its length, was drawn and passed its own configuration
   (branch work on top of ``701e671``, whose commit was not kept on main). Its ten samples
   read 32.68 to 34.22 ps at ss_hot (1.40 %) and 29.50 to 31.21 ps at tt (1.68 %), and a
   hundred seeds of the bias alone put the spread at 1.11 % against 2.19 % before, but it drew
   0.65 mW more (10.80 mW at tt in the shots bench) and is not in the circuit. A larger OTA
   pair lowered the spread only by cutting the loop gain at ss_hot below 7 dB. On the present
   circuit, with the converter's core as the ring fixture, the lsb_mismatch row reads 32.31 to
   34.02 ps at ss_hot (1.7 %). Note that the kit's resistor mismatch library draws each
   resistor's number of standard deviations as ``gauss(1, 1, ...)``, centred on one rather than
   zero, which moves the mean of the samples about 0.1 ps above the nominal LSB.

Time figures against the step control
   Each time figure was run at its deck's control and at finer ones at tt, with the extracted
   ring (``signoff sim`` of edited copies of the decks on commit ``701e671``, old ring fixture).
   The ring-type benches at their 0.5 ps limit are within 0.01 % of a 0.05 ps limit, with
   trtol 7 or 1.

   ===================  ==============  ==============  ===============
   figure               deck's control  0.05 ps limit   deck, trtol 1
   ===================  ==============  ==============  ===============
   ring lsb_ps          30.1705         30.1694         30.1705
   ring_period lsb_ps   30.1733         30.1723         30.1733
   ring_supply low      30.5348         30.5338         30.5348
   ring_supply high     29.8934         29.8923         29.8934
   stage delay (rise)   27.5105         27.5081         27.5105
   closer delay (rise)  31.3785         31.3766         31.3785
   ===================  ==============  ==============  ===============

   The ring bench also moves by under 0.01 % at ss_hot (33.2368 against 33.2358 ps) and
   ff_cold (27.9157 against 27.9145 ps). fine_dnl's crossing run is in its own note. The
   whole-converter span bench runs a 10 ps limit with trtol forced to 1 by the XSPICE devices.
   It read an LSB of 29.912 ps and codes 31 and 700, with ``set xtrtol=7`` 30.086 ps and codes
   31 and 696, and with a 2 ps limit 29.856 ps and codes 31 and 701. With 1 ps and 0.5 ps it
   stopped on a time step too small at 77.5 ns ("trouble with node vdd#branch"). A copy that
   keeps the first shot alone read 29.912 ps at 10 ps and 29.839 ps at 0.5 ps. The span
   errors in LSB (0.36 at 10 ps, 0.11 at 2 ps) stay within one code, but the codes are not
   equal, so converged_codes stays in the open list. A 2 ps run took about twice as long as
   the 10 ps one. With the ring fixture that is the converter's core, the ring bench reads
   29.840 ps at tt, within 0.003 % of the converged one-shot converter.

Step control of the converter's core
   The study ran again on commit ``5c43556``, whose ring fixture is the converter's core
   (``signoff sim`` of edited copies of the decks, up to ten runs on the machine at once, so
   the minutes compare only within this note). The ring bench read:

   =========  ========  ========  ========
   corner     0.5 ps    1 ps      2 ps
   =========  ========  ========  ========
   tt         29.840    29.843    29.856
   ss_cold    31.989    31.992
   ss_hot     32.891    32.894
   ff_cold    27.600    27.604
   =========  ========  ========  ========

   At tt the three runs took 2.6, 1.4 and 0.7 minutes. The ring, ring_supply and ring_period
   benches now run a 1 ps limit, 0.015 % at most from 0.5 ps and so within 0.03 % of the
   0.05 ps figures. The prescaler bench reads its clock period at 2 ps, because that period
   only sets its source.

   In the whole converter it is trtol that sets the ring's speed, not the 10 ps limit, which
   only sets the idle steps. The span bench at tt read:

   ======================  =========  ========  ========  =======
   step limit, trtol       LSB (ps)   codes     error     minutes
   ======================  =========  ========  ========  =======
   10 ps, 1 (as landed)    29.910     31, 700   0.33      5.3
   30 ps, 1                29.910     31, 700   0.33      4.1
   10 ps, 0.5              29.884     31, 701   0.74      5.0
   10 ps, 0.3              29.871     31, 701   0.46      5.4
   30 ps, 0.3              29.871     31, 701   0.46      4.9
   10 ps, 0.1              29.854     31, 701   0.08      7.6
   30 ps, 0.1              29.855     31, 701   0.08      6.3
   3 ps, 7                 29.878     31, 701   0.60      9.1
   2 ps, 7                 29.856     31, 701   0.11      14.0
   1 ps, 7                 29.843     31, 702   0.82      27.8
   ======================  =========  ========  ========  =======

   ``set xtrtol=0.3`` printed an override of trtol to 0, so a trtol below 1 is set with
   ``.option trtol``, which the XSPICE devices leave alone. The code benches (span,
   full_scale, shots, close_stop, and sweep_stop outside CI) now run trtol 0.3. Span and
   full_scale take a 30 ps limit, shots a 1 ns limit for its power-up (9.0 against 14.5
   minutes, the same codes and 10.149 against 10.152 mW) and close_stop 300 ps (10.9 against
   11.6 minutes, no wrong code). At the other corners the span bench read:

   =========  ====================  ====================  ====================
   corner     2 ps, trtol 7         30 ps, trtol 0.3      10 ps, trtol 1
   =========  ====================  ====================  ====================
   ss_cold    32.003 ps, 29, 655    32.027 ps, 29, 655    29, 653
   ss_hot     32.904 ps, 29, 637    32.933 ps, 29, 636    29, 635
   ff_cold    27.618 ps, 33, 758    27.634 ps, 33, 757    33, 756
   =========  ====================  ====================  ====================

   The last column is the clean-clone CI run of commit ``0fe3a9f``. The 21 ns code falls
   0.17 LSB from a code boundary at tt (701.17 from the 1 ps run's LSB and offset), and 0.05 %
   of LSB moves a 700-LSB code by 0.35 LSB, so codes equal to the finest run at every corner
   need about a 1 ps limit, 28 minutes a span run. converged_codes stays open for that reason.
   The 2 ps runs put the span error at 1.07 LSB at ss_cold and 0.83 LSB at ff_cold, against
   0.57 LSB in the landed decks.

   The period and drift figures are differences within one run. The period bench read a shot
   difference of 0.00265 % at 10 ps and 0.00176 % at 30 ps (tt, trtol 1, the same 358.92 ps),
   so it and the drift bench now run 30 ps with trtol 1. The drift bench read 0.00690 % at
   10 ps and trtol 1, 0.00542 % at 2 ps and trtol 7, and 0.01021 % at 10 ps and trtol 7. The
   first of these is 0.0015 % from the 2 ps run, and the last 0.0048 %. A 1 ps run stopped on
   a time step too small at the stop, 250 ns, after 49 minutes.

One ring at every corner
   Converged, the converter's ring and the ring bench agree at every corner. The 1 ps ring
   bench against the span bench's 21 ns shot at 2 ps and trtol 7 (the runs of the note above)
   gives 29.843 against 29.856 ps at tt, 31.992 against 32.003 ps at ss_cold, 32.894 against
   32.904 ps at ss_hot and 27.604 against 27.618 ps at ff_cold, 0.03 to 0.05 % apart. The span
   bench at 1 ps reads 29.843 ps at tt, the ring bench's figure.

CI run time
   With these step controls the clean-clone ``.ci/run`` of commit ``56e4485`` took 48 minutes
   and 340 run-minutes, against 77 minutes and over on commit ``0fe3a9f``, with every row met
   as before except that span_error now reads 1.53 LSB at ss_cold (the 2 ps run above gives
   1.07 LSB there). The drift bench's four runs took 15.3 to 25.7 minutes and start about
   12 minutes in, after the benches of the specification's rows, so they set the end of the
   run. The ring bench's mismatch samples at ss_hot show the lowest tail 6.7 mV under its
   2 ID/gm at the worst sample (tail_margin holds the nominal corners only, 4.1 mV at ss_hot).

   A second round cut the run on commit ``889daad``. The code benches' idle steps went from 30
   to 300 ps, which left the span codes and LSB as before at all four corners (31 and 701 at
   tt, 29.872 against 29.871 ps) and took 4.3 against 5.3 minutes at tt. The prescaler bench
   counts at 2 ps, which reads d at ff_cold as 184.85 against 184.80 ps at 1 ps (0.03 %) with
   the same counts, in 7.5 against 12.7 minutes. The sampler offset search of fine_dnl takes
   six steps, a 1.56 mV bracket, whose midpoint is at most 0.1 ps of crossing time off. Two
   mismatch samples at ss_hot read a DNL of 0.1443 and 0.1885 LSB against 0.1460 and
   0.1886 LSB with eight steps, and a sample took 1.8 against 2.2 minutes at tt. These
   comparisons are ``signoff sim`` runs of edited copies of the decks, up to five at once.

   The clean-clone ``.ci/run`` of ``889daad`` took 42.7 minutes and 302 run-minutes, with
   every row met. It also ran drift and period at 300 ps, and there the first shot after
   power-up came out longer than the later ones. The drift figure at ff_cold read 0.0141 %
   against 0.0069 % at 30 ps, and the shot difference at ss_cold 0.0044 % against 0.0019 %,
   more than the 0.002 % within which a period difference must stay when the step control
   changes. The two benches went back to 30 ps. The clean-clone run of that tree, commit ``8a20c31``,
   read the figures of the 30 ps runs again (drift 0.0069 % at ff_cold, shot difference
   0.0019 % at ss_cold) in 46.5 minutes and 331 run-minutes, with three other workers' jobs on
   the machine. Its benches whose decks had not changed ran 20 to 45 % longer than in the run
   of ``889daad``.

Kick-capacitor fault ended the model bench at ss_cold
   The planted fault that draws the core's kick capacitor 14.5 um square moved
   lsb_error_pct to 6.07 % at tt, but in the clean-clone run of commit ``6a08e67`` the
   faulted ring at ss_cold gave 8 rising crossings in the model bench's window, fewer than
   the 9 it needs, so the bench exited and signoff counted no catch. The cause is the bench's
   fixed ring window, too short for a ring slowed that far. The fix, a window that reads the
   faulted ring at every corner, is not made yet, so the fault entry is out of the
   configuration and fault_model_circuit is in the open list.

Replica error at ss_hot
   With a 4 um PMOS mirror the replica OTA's diode took 0.76 V at ss_hot, which left the
   input pair 0.13 to 0.17 V of Vds, at the edge of triode. The loop gain fell to 10 dB and
   the replica swing missed its target by 3.8 % (replica_swing row of the replica bias,
   schematic). The mirror is now 6 um wide, which gives under 1 % at every corner. The same
   offset gave 7 % in the startup row at ff and 85 C with 1.08 V (make crossings).

Loop gain of the extracted bias read as noise
   With the ring and the replica bias extracted, the replica_loop bench's 1 kH and 1 F loop
   break left the AC solution ill-conditioned above 300 kHz. The loop gain jumped between
   0 and 28 dB from point to point, and the margin read 0 deg at ss_cold and -235 deg at
   ff_cold in the clean-clone CI run of commit 591ecb3, while the schematic gave 86 to
   91 deg. A 100 H and 10 mF break gives a smooth curve with the same DC gain, and 85 to
   96 deg at the four corners.

   The curve is smooth only near the unity-gain frequency (13 to 29 MHz). The bench's written
   gain still jumps from point to point, by up to 39 dB, above 79 MHz at ss_cold, 100 MHz at
   ss_hot and 188 MHz at ff_cold, and by under 8 dB above 500 MHz at tt. It also jumps at one
   point near 1.6 MHz at ss_cold (``signoff sim`` runs of replica_loop at the four corners on
   the tree that added the datasheet, whose margins equal those of the CI run of ``8a20c31``).
   The margin is read between these frequencies, so the bench is kept as it is, but a jump at
   the unity-gain frequency would misread it.

Fine DNL bench stretched the ring
   The fine_dnl bench ran its whole 106 ns with a 20 ps step limit, and the ring's period came
   out 364.8 ps against 349.7 ps with 0.5 ps steps at ss_hot. The crossings now come from a
   first run of 2.5 ns with 0.5 ps steps, and only the sampler ramps use the long run. The
   bench also lacked the phase runs to the taps and samplers, so its ring ran at 30.1 ps
   against the ring bench's 33.3 ps at ss_hot. It now carries the same 5 fF a phase net
   (33.3 ps, DNL 0.10 LSB without mismatch, signoff sim at ss_hot on commit 854921f's tree).

Prescaler, clock driver and converters
--------------------------------------

Clock driver overloaded the tap buffer
   A single 450 uA driver stage with an 8 um pair loaded the 100 uA tap so much that its
   output swung 87 mV with a 200 ps time constant. The driver is now two stages, a light
   150 uA input stage with a 2 um pair and a separate output stage.

Pairs above about 50 uA/um had no gain
   The first tap buffer (1 um pair at 100 uA) and clock driver input (2 um at 150 uA) had a
   small-signal gain at or below 1. Pairs are kept near 25 uA/um at the crossing.

Latches with triode PMOS loads sat metastable
   At the fitted vbp the PMOS loads gave only about 4.5 kohm per 2 um at the crossing, so the
   hold loop gain was about 1 and q stayed near 1.13 V. The latch and driver loads are rppd
   resistors, three widths of the replica's reference.

Latch headroom at the slow corners
   The clock pair and the data pair are stacked with about 0.75 V of Vgs each at 1.08 V. The
   latch tail drain sat at 0.155 V at ss_cold and 0.21 V at ss_hot, below its saturation
   voltage, so the prescalers got 74 to 76 % of their current. A clock pair of 8 um instead
   of 4 um raised the tail to 0.179 V (ss_cold) but loaded the clock driver so much that d
   rose to 8.0 LSB. The clock pair is now 6 um and the clock driver's common level drop is
   25 mV instead of 0.1 V, which puts the latch tail at 0.203 V (ss_cold) and 0.240 V
   (ss_hot) with d at 7.8 and 7.3 LSB (prescaler bench).

Prescalers ran at rest with bcs passives at 85 C
   The clock driver's swing is its output tail current times its rppd loads, so it falls with
   bcs passives, and at 85 C the latches' clock pairs need more of it to steer their tails
   fully. With the ring at rest, the output stage of seven 50 uA units gave 243 mV at ss
   transistors with bcs passives, 85 C and 1.08 V, and 266 mV with tt transistors at the same
   point. There the holding latches tracked as well, each divider ran as a ring oscillator of
   four latches, and the core's live states changed 30 and 26 times in 12 ns. The whole
   converter at the ss point read 668 for a 1 ns shot and 1810 for a 21 ns shot, a span error
   of 469 LSB. No bench had watched the prescalers with the ring at rest, and the crossings
   had run ss transistors with bcs passives only at -40 C.

   Idle runs at those two points, ngspice decks cut from the bench's runs with the output
   stage's current or load changed and each started from a Johnson state, put the swing below
   which the divider runs at 253 to 270 mV (ss) and 277 to 290 mV (tt). The output stage now has ten units (500 uA), and its level-shift
   resistor is wider to keep the 25 mV drop. The resting swing is 322 mV and 353 mV at the two
   points and 386 to 478 mV at the four corners. The prescaler bench now watches the core's
   live states for 12 ns with the ring at rest (idle_state_changes), and the crossings hold a
   whole-converter span case at the ss point, which reads 32 and 705 (0.03 LSB). The converter
   takes about 0.36 mW more. The larger swing lowers the clock's level at its crossing, so the
   latch tail's lowest point is 0.18 V at ss_cold, and d is 6.2 to 7.2 LSB over the corners and
   crossings. The period drifts more over a 210 ns shot, 0.0065 to 0.0105 % over the four
   corners against at most 0.0069 % before (drift bench, ss_hot in the clean-clone CI of
   commit ``c701647`` and the others in ``signoff sim`` runs of ``bd336be``), within the
   0.03 % row. The figures of the seven-unit stage come from ``signoff sim`` runs of commit
   ``145d4d3`` with the idle watch of commit ``381b6ad``, and those of the ten-unit stage from
   runs on the working tree that became ``381b6ad``.

Prescaler bench read its 220 ps case mid-change
   The bench read each state one period after the crossing. At the 220 ps margin clock d is
   about 0.8 of a period, so nearly every read fell in the next change, within 0.1 V of zero,
   and such undecided reads were skipped, not counted. The case therefore checked almost
   nothing, and with the larger clock swing it printed 10 misses at ff_cold where the
   waveforms counted in order. The bench now reads half a period after the measured change and
   counts an undecided read as a miss. The 220 ps case then reads no miss at ff_cold, with the
   old and the new clock driver, nor at tt, 1.32 V and 27 C or ss, 1.32 V and -40 C, and 32
   misses at ff transistors with wcs passives, whose own ring runs at 367 ps.

Idle count voided by its own last search
   The idle watch counts a live bit's crossings with one measure each until the search finds
   none, so its last measure fails by design. signoff voids a run whose failed measure other
   lines use unless the bench lists it in ``may_fail``, so the prescaler runs of commit
   ``381b6ad`` printed their figures in the run logs, which the notes above quote, while
   signoff counted the three prescaler rows as not measured, and the clean-clone CI of commit
   ``c701647`` failed them at every corner. The bench now lists the measure ``tc``.

Converter duty cycle at ff_cold
   The converter's falling output was slow, giving 60.5 % duty. The first inverter's PMOS is
   now 2 um, which raises its threshold (54.5 % at ff_cold).

Prescaler delay is longer than planned
   The delay d from the stage-3 crossing to a state change is 6.7 to 8.0 LSB, not 2 to 4.
   It stays within a 2 LSB window over the corners, so the logic's fixed value D is 7.

Layout
------

Stage wiring far above the floorplan estimate
   The first extracted stage took 35.6 ps against 28.0 ps on the schematic at ss_hot
   (stage_delay bench), about 10 fF more per output. Interleaved load tracks ran side by side
   and coupled 1.55 fF with Miller doubling, tracks ran the whole row, and the drain-to-source
   Metal1 strips coupled about 2 fF. The loads are now mirrored halves, the output tracks are
   only as long as they need to be, and the pair keeps 0.5 um more than the rules from the
   load row and the vbn bar (33.7 ps).

Closer outputs unequal
   The run gate's riser crossed the outn track, and outn carried 7.25 fF against 6.94 fF on
   outp. The riser now leaves on the centre line between the output tracks (7.21 fF against
   7.03 fF).

Closer bench read the delay ratio low
   The stage after the closer in the closer_delay bench had no load, so its fast output put
   its input pair's Miller charge onto the stage before it, and the ratio read 1.08 against
   1.11 in the extracted ring at ss_hot. That stage is now loaded like a ring phase.

Open nets and small shapes in the first drawings
   The closer's upper net was open because a drain track stopped short of its riser, the
   load halves' vbp bar was split, lone via pads were under the minimum area, a 1.335 um load
   finger put a track off the grid, and the replica's OTA row sat more than 20 um from its
   only substrate tie (LU.b). Each was found by the block's LVS or DRC and mended in the
   script.

Samplers and start and stop
---------------------------

Set-reset latch loaded the regenerative nodes
   A NAND latch on the StrongARM's regenerative nodes loaded them unequally with its previous
   state, and the comparator kept its last decision at +-10 mV. Inverter buffers now sit
   between them and a NOR latch.

Regeneration slow near mid-rail at ss_cold
   The NMOS and PMOS thresholds together come close to vdd at ss_cold. At the metastable point
   xn and xp sit at 0.53 V with 5.6 uA in each latch device, a time constant of about 105 ps,
   and the latch's own overlap capacitance dominates the node. Sweeps of the latch, the tail,
   the buffers and the precharge moved the 1 mV decision by less than 5 %. It takes 0.91 ns
   (strongarm bench, ss_cold), within the 1.3 ns the bench allows and the logic's wait, and is
   not changed further.

Sampler repeated its last decision at 1 mV
   At ss_hot two of the four 1 mV decisions came out at full swing with the previous
   decision's sign, which the first-stage records called unfinished. When the clock falls,
   the node of the last decision that sits at 0 V rises, and through the cross-coupled pair's
   overlap capacitance it pushes the other node about 0.1 V above vdd. The 1 um precharge
   devices left 1.5 mV of the last decision at the next edge (0.7 mV at ss_cold, 0.06 mV at
   tt). A 1 um PMOS between xn and xp, on during reset, leaves about 2 uV and adds about 1 fF
   to each node. The bench now counts no wrong decision at any corner.

Halt path too slow
   The first halt went through a flop, the run flop's clear and the run driver in series, 349
   ps from the halt phase and 851 ps from stop at tt, so the ring could make four stage-3
   crossings of one polarity after stop and hide a prescaler wrap. The halt flop's slave now
   gates the run drivers directly (92 ps from the halt phase at tt). halt_phase is taken from
   stage 2, whose rising edge at phase 8 puts run's fall in the middle of the closer's safe
   window.

Flop clear too slow for arm
   The flop's slave node cleared in about 400 ps, so clk_s stayed high 0.9 ns after arm fell.
   A direct PMOS clear on the slave node fixes it.

Sampler clock and offset
   The first sampler clock rose in 59 ps and the start and stop paths differed by 39 ps. A
   three-stage taper from the stop flop's slave gives 38 ps and an 8 ps difference at tt.

Converter too weak for the halt phase at ss_cold
   At ss_cold the converter on the halt phase reached only 0.76 to 0.9 V at the ring rate, so
   the halt flop missed edges. The converter now has a 300 uA tail, a 3 um pair and a doubled
   output inverter.

Sampler bench voided at ss_hot
   At ss_hot two 1 mV decisions were unfinished when the bench read them, and the next
   clock-to-output measure then found no edge, which voided the run. The bench now times only
   decisions that, with the one before, finished right, so the unfinished ones are counted
   as resolution errors instead.

Halt bench voided by a stopped ring
   Margin searches found no ph5 edge once the ring had already stopped, and a failed measure
   voided the run. The bench now searches vectors with sentinel values and counts missed
   halts.

Halt lands early at tt and ff_cold
   The CMOS path from the stage-2 tap to run falling is 223 ps at tt, 159 ps at ff_cold and
   345 ps at ss_cold, a spread of about 5.3 LSB against a 6 LSB window. At ff_cold run falls
   up to 2.8 LSB before the closer's feedback goes low (0.5 LSB at tt). The closer then makes
   a full early transition rather than a runt, and the halt bench counts no runt and at most
   three crossings after stop at every corner. A retiming stage at the stop flop makes the
   switch up to 2.5 LSB later when stop lands on the halt edge. Open: the path must shrink to
   about 130 ps at tt or follow the ring.

Stop lost when it came close to start
   The stop flop took run_q as its D input, and run_q rose after the stop clock for stops
   within about 0.17 ns (tt) to 0.25 ns (ss_hot) of start. The ring then ran on, the next
   start was ignored and the next stop ended that shot. The close_stop bench at tt on commit
   ``85a0349`` read 8 wrong codes of 12, four of them missing. The stop flop is replaced by a
   stop latch that a stop edge sets while launch is high, and launch follows start through one
   gate, because the run flop's master node already holds arm when start rises. A start that
   was high before arm finds the master holding the low arm and is ignored. The close_stop
   bench now reads every shot right at tt (stops from 0 to 1 ns after start).

Stop window too short for a stop with start
   The first window, three small inverters, closed about 40 ps after launch rose when stop and
   start came together, and the latch node only reached 0.57 V at tt (start_stop bench). The
   window's middle inverter is now 0.4 um long, and the latch node drives only its own inverter,
   the sampler clock taper hanging on that inverter.

Halt retimed in MCML latches
   A master and slave MCML latch on the stage-3 clock drivers, with the converter behind them,
   put 243 ps at tt (342 ps at ss_hot) between the clock edge and run falling, because the
   conversion now came after the retiming and so added to every halt. The halt bench at tt
   read 477 to 727 ps from stop to run falling, three crossings of one polarity, and one closer
   runt, because a halt that reached the master late in its open phase left the slave up to
   2.5 LSB late. The halt is retimed in the CMOS flop instead, clocked by a converted ring tap,
   so that the conversion stays off the stop's path. Its master now samples the stop latch's
   own node.

Closer load in the control bench stopped the run
   The first start_stop deck held the closer's feedback inputs with bare voltage sources, and
   the transient aborted at 15.6 ns at tt with a time step too small on that source. The
   sources now drive the closer through 50 ohm, as the bench's other sources do.

Clear of the MCML halt latches slow at the slow corners
   In the MCML latch attempt, the latches' clear devices and runb's driver were too weak: at
   ss_hot and ss_cold the halt and run were not yet clear 0.6 ns after arm fell (start_stop
   bench), and runb rose to only 0.7 V 80 ps after run fell at tt. That design was not kept.
   With the CMOS flop the bench checks the clear 0.85 to 0.95 ns after arm falls, within the
   same 0.9 ns the earlier bench used, because the logic rearms no sooner than 20 ns later.

Deck parameters read in the control block
   A first draft of the new start_stop deck used the deck's parameters (vdd and the stand-in
   period) inside .control, where ngspice's control language does not see them. The bench now
   reads the supply from v(vdd) and the period from the halt_phase edges of its own run.

Halt tap chosen over the corners
   With the CMOS flop fed from the stop latch, the stop reaches run in 254 ps at tt at the
   least (halt bench). The tap then sets where run falls against the closer's feedback, and the
   CMOS delay after the tap moves that point by about 5 LSB from ff_cold to ss_cold. Halt bench
   runs at tt, ss_cold, ss_hot and ff_cold on the working tree that became commit ``559f131``:

   * The closer's falling crossing (phase 6) put run late at ss_cold, where it met the
     feedback's next rise (closer runts at five of eight stops).
   * Stage 4's rising crossing (phase 10) gave one runt at ss_cold, for a stop that reached the
     flop at its edge.
   * Stage 3's rising crossing (phase 9), with its converter beside the clock drivers, gave at
     most two crossings everywhere but one partial stage-3 excursion at ss_cold, again for the
     stop at the flop's edge. The converter also loads the prescalers' tap.
   * Stage 2's rising crossing (phase 8) gives no runt and no partial excursion at the four
     corners, and at most two crossings of each polarity except one stop at ss_cold that met
     the flop's edge and saw three. It is kept.

   A stop at the flop's edge leaves the flop's output up to 2 LSB late, so one stop phase in
   eight lands outside the spread of the others at every tap. The logic allows three crossings,
   so the ss_cold case still converts right, but it has no crossing of margin (halt_window in
   the open list).

Halt master resolved late
   With the converter's own core in the halt bench (see the note on the ring benches) the ring
   runs at its true period, 384 ps at ss_cold and 395 ps at ss_hot, where the bench's own copy
   of the phase loads had no 5 fF runs and gave 349 ps at ss_cold. At ss_hot the stop that
   reached the halt master at its closing edge then let run fall 155 ps after the other stops
   of that edge and 0.15 LSB into the closer's next transition, one closer runt (halt bench at
   ss_hot on the tree of commit ``701e671`` with the core in the bench). The crossings at that
   commit also gave one runt at ss with bcs passives. The master's keeper was a 0.5 um
   inverter through 0.3 um long pass devices, so a half-written master node took a time
   constant of some 300 ps to resolve. The keeper is clocked and never fights the write, so it
   is now a 2 um inverter through 1 um pass devices, and the clear device is 3 um to overpower
   it. The same stop then takes the next edge cleanly, and the halt bench counts no runt and no
   partial excursion at tt, ss_cold, ss_hot and ff_cold, with at most two stage-3 crossings of
   each polarity, except three rises at ss_hot for the stop that lands just after the flop's
   sampling point and just before a stage-3 rise. The start_stop bench still reads no wrong
   event and clears in time at tt and ss_hot. Stage 3's rising crossing (phase 9) as the
   halt tap with the new keeper gave a runt at ss_hot again (late margin -0.33 LSB), so the
   tap stays on phase 8.

Logic and measurement
---------------------

Code read on the edge of valid
   The first smoke deck read the code at the rising edge of valid, while the output bridges
   were still switching. Codes are read 2 ns into the valid cycle.

Outputs unknown until the first clock
   The RTL's reset acts on a falling rst_n, and an event-driven model sees no edge at time
   zero, so a bench that holds rst_n low from the start left arm at half supply until the
   first clock. With the clock held off during power-up, arm floated for 2.9 us. The shots
   bench now drops rst_n at 0.5 ns.

Testbench race on valid
   The first logic testbench checked the count of valid pulses in the same time step as the
   monitor that counts them. Each check now waits 1 ps.

Planted wrap-check bug not caught
   A first planted logic bug made the wrap check after stop also fire when no count came
   after stop. The test did not catch it, because the halt always leaves at least one count
   after stop on the prescaler that the logic trusts, so the case cannot occur. The planted
   logic fault is a wrong Johnson state order instead.

Prescaler delay window too narrow in the test
   A sweep with d within half an LSB of D cannot catch a trust window shifted by one phase.
   The logic test also sweeps d at D - 1.75 and D + 1.75.

Logic used the planned prescaler delay
   The logic's D was 3 while the prescalers' d is about 7.5 LSB. In the first whole-converter
   runs a wrong trust choice gave codes one lap (12 LSB) off. D is now 7.

Sampler offsets beyond the ramp
   The fine_dnl bench first ramped the offset samplers over +-20 mV and 7 of 20 mismatch
   samples found no decision, because the StrongARM's offset sigma is about 10 mV (its
   regenerative pair adds to the input pair's 5.4 mV). The ramp now spans +-50 mV in 1 mV
   steps.

Sampler offset ramp slow and coupled
   The fine_dnl bench found the offset samplers' thresholds on a 100 ns ramp in 1 mV steps,
   which took most of each run. The six samplers shared the ramp's 50 ohm source, and their
   kickback moved 6 of the 12 offsets of mismatch samples 1 and 2 at tt by one step. The clock
   stayed high for 0.47 ns, while a decision close to the threshold takes 0.6 to 1.1 ns at
   ss_hot, so the nominal samplers read +1.5 mV there. The bench now searches each offset by
   successive approximation over +-50 mV, each sampler on its own source, in eight runs of
   2.5 ns from the operating point that read the decisions 2 ns after the clock edge and
   leave a 0.39 mV bracket. The crossing run is unchanged, and a 0.1 ps step limit moves its
   period by under 0.004 % and each spacing by at most 2 fs at tt and ss_hot. At tt the
   nominal circuit and samples 1 to 3 read dnl_lsb 0.0980, 0.1235, 0.1231 and 0.1675 against
   the ramp's 0.0991, 0.1188, 0.1266 and 0.1731, and 15 of the 18 sample offsets lie within
   1 mV of the ramp's. At ss_hot the nominal circuit reads 0.0938 against 0.1047. A ramp on
   separate sources, at ss_hot with the clock high for 1.47 ns, agrees with the search within
   its step in every sampler of samples 1 and 2. A nominal run at tt took 97 s against 207 s,
   the two side by side on a loaded machine. A 1 ps limit read the period within 0.014 % and
   each spacing within 5 fs of the 0.1 ps run at tt and took two thirds of the time, so the
   crossing run now uses it. Its ring became the converter's core with the ring fixture (see
   the note on the ring benches), which gives 29.845 ps at tt.

Power-up shot too slow
   The shots bench ran its 3 us power-up with a 10 ps step limit and 600 idle clock edges, and
   took over 20 CPU minutes. The clock now starts 0.1 us before reset ends and the step limit
   is the 100 ps print step.

Second shot missed in the shots bench
   The logic rearms about 25 ns after valid, and the second start came just before arm rose,
   so the second shot gave no code. The four shots now start 70 to 85 ns apart.

Power read from a parameter in the control block
   The shots bench multiplied the supply current by {vdd}, which ngspice does not substitute
   inside a control block, and the run was voided. It now averages the supply node itself.

Delay table left from the first stage design
   The MCML delay table was generated before the loads changed to rppd beside a PMOS, so it
   described a stage that no longer existed. tools/tables.py was run again and the table
   regenerated.

Prescaler bench used the old ring periods
   The prescaler bench converted d to LSB with the ring periods of the first ring, and then
   with the ring bench's periods of the CI corners, picked by supply and temperature. At the
   range crossings that gave 285 ps where the ring runs at 311 to 317 ps, and d read 8.55 and
   8.74 LSB against 7.2 to 7.9 LSB with the right period (make crossings). The bench now runs
   its own ring first and clocks the prescalers at that period.

LSB measured over part of the shot
   The span bench first took the LSB from 50 periods late in the 21 ns shot, while the codes
   average over the whole shot. It now uses 50 periods from the second crossing on, which
   fit in the 21 ns shot at ss_hot.

Stop with start read code 11 at ff_cold
   The close_stop row first ran at tt and ss_hot only. At ff_cold, stops 0, 25 and 50 ps after
   start read code 11 where the line through the 3 ns reference shot lies below 0, and from
   75 ps on the codes followed the line (``signoff sim`` run at ff_cold on the working tree
   that became commit ``c137e2e``, wrong_codes 3, LSB 27.634 ps, offset -2.56 LSB). For a stop
   with start the sampler clock rises 168 ps after start's half level at ff_cold, while the
   closer's output first crosses at 214 ps. At tt the two come at 243 and 258 ps, and at ss_hot
   at 376 and 365 ps (copies of the bench's deck on commit ``e6207fd`` cut after that shot, with
   the same step control). The CMOS stop path gains more at the fast corner than the launch
   through the run drivers and the closer. The samplers then read the idle ring, all six
   phases high, which is also index 11 of the first lap. At index 11 the logic trusts prescaler
   A, which has counted nothing in either case, so it gave lap 0 instead of lap -1.

   The logic now reads index 11 as lap -1, and so code 0, while prescaler B has counted no
   crossing (ripple count 0 after the wrap correction, s_stop equal to s_init and no carry).
   B changes state at phase 3 + d, so in the first lap it has counted by index 11 as long as d
   stays under 8 LSB. d is 6.62 to 6.87 LSB at the CI corners (clean-clone CI of commit
   ``8a20c31``) and 5.77 to 7.18 LSB at the range crossings (commit ``5c43556``), so B's state
   change comes at least 0.8 LSB (1.1 LSB at the CI corners) before the earliest index-11
   sample of the first lap, and the s_stop samplers must resolve it within that time. The
   prescaler_delay row allows d up to 8.5 LSB, and above 8 LSB the first lap's index 11 would
   read code 0, so the rule does not cover the top half LSB of that row.
   A sample before launch comes at least 3 + d phases before B's change. The carry counts as
   well, because counter B wraps to 0 shortly before index 11 of the last lap. Prescaler A
   cannot separate the two cases, since it changes state only at phase 9 + d. A gate that holds
   the sampler clock until the closer's first crossing was not tried. It would change the start
   and stop control, and every stop that it holds would read one code, above the line where the
   offset is least negative.

   The logic test's case 1c moves the model's earliest sample 1.6 LSB before phase 0's first
   crossing for each of B's four states and checks code 0, and checks code 11 at index 11 of
   the first lap for d of 5.25, 6.5 and 7.75 LSB. Case 3c checks index 11 of the last lap. The
   previous logic fails the four early samples with code 11. ``make -s -C tests/logic`` passes
   922 checks with no failure, on the RTL and with the kit's cell models, and the logic bench's
   ``signoff sim`` run at tt reads failures 0 and unknown_outputs 0. These ``signoff sim``
   runs of the close_stop bench were made on commit ``e6207fd``, two at a time on a machine
   shared with other jobs:

   .. list-table::
      :header-rows: 1

      * - corner
        - stops 0 to 100 ps
        - largest distance from the line
        - LSB, offset
        - wall time
      * - ff_cold
        - 0, 0, 0, 0, 1
        - 0.68 LSB
        - 27.634 ps, -2.56 LSB
        - 27.3 min
      * - tt
        - 0, 0, 0, 0, 1
        - 0.74 LSB
        - 29.872 ps, -2.43 LSB
        - 25.1 min
      * - ss_hot
        - 1, 1, 1, 1, 2
        - 1.06 LSB
        - 32.932 ps, -2.10 LSB
        - 19.3 min
      * - ss_cold
        - 1, 1, 1, 1, 2
        - 1.00 LSB
        - 32.027 ps, -1.67 LSB
        - 21.4 min

   Every run read wrong_codes 0. At ss_hot the sampler clock follows the closer's first
   crossing, and at both slow corners the stops with start read code 1, one LSB above the line
   and within the row's 1.5 LSB, as they did at ss_hot before the change. The run at ss_cold
   is outside CI, where the row runs at tt, ss_hot and ff_cold. The run that showed the fault
   at ff_cold took 30.5 minutes. The flow on commit ``e6207fd`` (``make -s -C flow figures``)
   gives 0 violations, a worst slack of 0.276 ns at the slow corner and 0.087 ns at the fast
   one (hold, removal checks from the reset synchroniser into code registers), no
   unconstrained endpoint and 0.376 mW of logic power.

Logic flow
----------

``make -C flow figures`` synthesises the logic on sg13g2_stdcell and places and routes it
with the kit's stock ORFS platform, repairing at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) libraries together, with a 50 ps setup and a 0.1 ns hold margin. The SDC puts clk at
5 ns, each prescaler tick at 1.34 ns, four ring periods at the fast corner, and a divide-by-2
generated clock on the kit inverter after every counter register, so that every ripple bit and
both carry registers are timed on their own clock. The ticks with their ripple clocks and clk
sit in three asynchronous groups, and false paths state both crossings, the readout of the
static counts, the clear released while the ring is halted and rst_n. Every cell and net is
derated by 5 % early and late. After routing the flow's own script checks antennas, extracts
the wiring with the platform's single OpenRCX rule set, and times each corner in a session of
its own, so the two corners differ in their library and not in their wiring. The fill goes in
after detailed routing, as the stock flow places it, and no KLayout DRC or LVS was run on the
result.

rst_n is asynchronous to clk, so its release is retimed by two registers on clk, which every
other clk register takes as its reset. The assertion still acts at once. A release inside a
register's recovery window would otherwise let some registers leave reset a cycle after the
others. Reset leaves the clear count two cycles on, so the counters are still held clear for
four cycles after rst_n rises and arm comes five clk edges after it, as before (case 4c of the
logic test).

The readout's registers take clk through the kit's clock gate (sg13g2_lgcp_1), whose enable is
low while the logic is in ARMED and has seen neither a stop nor a counter wrap. In that state
every one of these registers holds its value, so the gate changes no cycle of the logic, and
case 3d of the logic test counts two gated edges in 711 cycles of waiting. During a conversion
only the counters, the two-register reset, stop and wrap synchronisers and the gate switch.
The clock tree is built for the gated clock alone, and clk reaches the gate and the six
synchroniser registers without buffers.

The power report is an estimate from the typical library (1.2 V, 25 C) with the routed
wiring, at the activity of a conversion: the logic waits in ARMED, clk toggles at 200 MHz,
the gate's enable is held low, the ticks and the prescalers' lower bits toggle at the fast
corner's rate of 1.34 ns per period, each ripple bit at its divided rate, and every other input
is still. Its figure is not simulated, and the tick rate is the highest that the ring gives, so
it is above the typical corner's. The first two bits of both counters draw 0.18 mW of it.

The ``signoff sim`` run of the flow bench on two cores took 150 s on commit ``7b18c19``
(``build/runs/flow``) and printed no violation, a worst slack of 0.294 ns at the slow corner
(hold, into the reset synchroniser's second register) and 0.124 ns at the fast one (hold, into
the stop synchroniser's second register), and no unconstrained endpoint. The worst setup slack
is 0.785 ns at the slow corner, on the first ripple bit's toggle at the tick rate. The logic's
power is 0.369 mW (power_logic), and with the shots bench's 10.15 mW for the transistors the
converter draws 10.52 mW while converting, against the specification's 12 mW (the goal
converter_power_mw). The sequential cells draw 0.309 mW of the logic's figure, the clock
network 0.017 mW and the other cells 0.043 mW.

Synthesis shared the ripple clock inverter with data
   With the counter's inversion left to Yosys, one inverter after each bit drove the next
   bit's clock, the bit's own toggle input and the readout's logic, so the ripple clock net
   was also a data net. Each bit now has its own sg13g2_inv_1 instance, named
   ``g_bit[i].clock_inverter``, under SYNTHESIS, and the same inversion as an assignment in
   simulation. The carry register takes its clock from the last of these inverters instead
   of a falling edge of the top bit, which is the same event.

Clock inverter repair crashed the tree builder
   ORFS runs repair_clock_inverters ahead of the clock tree, which cloned each ripple clock
   inverter next to its register and deleted the original, though each drives one register.
   The generated clocks were then left on deleted pins, and clock_tree_synthesis stopped on
   signal 11 in checkFanoutPreamble. The inverters are marked dont_touch before floorplan.

Trees built for the ticks
   The stock call built clock trees for each tick net, which drives one register and two data
   inputs, and named the new nets after ``s_live[1]``. The SPEF reader could not find those
   bracketed names, so 30 nets went unannotated, and the trees' buffers added about 0.8 mW at
   the ring rate. The tree is now built for clk alone (``-clk_nets clk``), and the timing
   report fails on any unannotated driver other than the tree's dummy loads.

ABC mapped for a zero period
   The platform reads ABC's clock period from the SDC's first ``-period``, which is a Tcl
   variable here, so ABC was given 0. The configuration sets 5000 ps.

Input bounds not seen by check_setup
   A set_max_delay from the core's unclocked outputs bounded their paths in report_checks,
   but this build's check_setup still reported the inputs without input delay and the stop
   synchroniser's first register as unconstrained. These inputs now carry clk's input budget
   with no hold check.

Ripple power read from periods of zero
   A generated clock's period reads 0 until the timer has run, so activities taken from it
   were infinite and report_power gave 25 mW. Left alone, report_power does not treat the
   inverter outputs after the counter registers as clock pins, and every ripple bit after the
   first drew nothing. The script sets each bit's and its inverter's activity from the tick
   period.

Ticks alone leave the ripple untimed
   Timed with the ticks as the only counter clocks, the routed logic showed 24 register clock
   pins without a clock (22 ripple bits and both carries) and 23 unconstrained endpoints, and
   the same worst slacks as with the ripple clocks. The flow_unconstrained row counts both
   kinds, so such constraints fail it.

Logic power over the specification
   The first routed logic drew 2.86 mW at a conversion's activity, and with the transistors'
   10.15 mW the converter drew 13.0 mW against 12 mW. Every readout register took clk at
   200 MHz (1.44 mW in the sequential cells, counters included, and 0.73 mW in the clock
   tree), and the estimate carried the counters' rates through the readout's load
   multiplexers and registers into the decoder (0.69 mW in the other cells). The readout's
   registers are now on the gated clock.

Clock tree balanced with delay buffers
   With the gate in place and the tree built for clk, the builder stopped at the gate, so the
   gate drove the 96 gated registers with 1.7 ns of delay, and it balanced the six
   synchroniser registers against that with 22 delay buffers, which switched on clk through
   every conversion (0.87 mW in all). With the gated clock also named as a root and no delay
   buffers asked for, six remained and the logic drew 0.59 mW. The tree is now built for the
   gated clock alone (0.37 mW).

Thin removal slack into the gated registers
   Without the tree on clk the gated registers see their clock about 0.3 ns after the
   synchronisers, and the reset synchroniser's release met removal at the gated registers by
   46 ps at the fast corner after routing, under the 50 ps repair margin. The hold margin is
   now 0.1 ns, which the repair met with three hold buffers, and the logic's power did not
   change.

Range crossings
---------------

``make crossings`` ran each block's shortest bench at six crossings of the specification's
ranges, with the drawn ring and replica bias extracted. The run took an hour while the working
tree moved from commit ``64c764d`` to ``104e228``, so its first benches saw the closer's run
device at 32 um and its later ones at 44 um with the shared ring fixture. Every row was met
except one.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss, 1.32 V, -40 C
     - ff, 1.08 V, 85 C
     - ss, bcs passives
     - ff, wcs passives
     - tt, 1.08 V
     - tt, 1.32 V
   * - lsb (ps)
     - 35
     - 31.48
     - 28.79
     - 29.41
     - 30.93
     - 30.51
     - 29.86
   * - lsb_supply (%)
     - 4
     -
     - 1.16
     - 3.31
     - 2.13
     -
     -
   * - phase_margin (deg)
     - 55
     - 85.1
     - 94.4
     - 104.8
     - 82.5
     - 91.8
     - 87.2
   * - startup (%)
     - 5
     - 0.73
     - 1.15
     - 2.65
     - 0.19
     - 0.46
     - 0.09
   * - prescaler_delay (LSB)
     - 5.5 to 8.5
     - 7.49
     - 6.39
     - 6.61
     - 7.71
     - 7.10
     - 7.23
   * - halt_runts
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0

The prescaler counts, converter duty cycle (52.5 to 54.5 %), sampler resolution, start and
stop events and halt crossings (3) were met at all six. The closer runt at ss transistors with
bcs passives is the fixed CMOS halt delay against a ring that the passives make fast, which the
open item halt_window covers. The first run of the crossings, on the first-stage circuit, had
missed startup at ff, 85 C and 1.08 V (6.98 %, the replica OTA's offset that the 6 um mirror
removed), lsb_supply at ss with bcs passives (5.31 %) and prescaler_delay at two crossings
(the bench's fixed periods).

The start and stop control was replaced afterwards (stop latch, halt flop fed from it). Its
start_stop and halt benches ran again at the six crossings (``signoff sim`` of
``benches/crossings/crossings.toml`` on the working tree that became commit ``559f131``): no wrong event,
at most two stage-3 crossings of each polarity, no closer runt and no partial stage-3 excursion
at every crossing. The tightest halt margin was 0.15 LSB before the feedback's rise at ss
transistors with bcs passives, and the least stop-to-run delay 181 ps at ff transistors with
wcs passives.

The crossings ran twice more after the sampler tail precharge. On commit ``8cde941`` (``make
crossings``) every row was met at all six crossings except halt_runts, one closer runt at ss
transistors with bcs passives (lsb 28.80 to 31.52 ps, lsb_supply 1.15 to 3.30 %, phase margin
81.9 to 104.9 deg, startup 0.09 to 2.65 %, prescaler_delay 5.71 to 7.07 LSB, duty cycle 52.5 to
54.5 %, no wrong sampler decision or control event, two halt crossings). That runt came from the
halt master's slow keeper (see the halt notes). On the working tree that became commit
``0fe3a9f``, with the converter's core as the ring fixture and the new keeper, the ring,
ring_supply, replica_loop and startup benches ran at all six crossings (lsb 28.54 to 31.12 ps,
lsb_supply 1.24 to 3.36 %, phase margin 81.9 to 104.9 deg, startup 0.09 to 2.65 %), and the
prescaler bench at three (ff at 85 C and 1.08 V, ss with bcs passives, ss at -40 C and 1.32 V:
no missed count, d 5.77 to 6.96 LSB). That run was stopped before the prescaler bench finished
at the other three and before the mcml2cmos, strongarm, start_stop and halt benches ran, to free
the machine for the clean-clone CI run, so range_crossings stays open. The prescaler bench's
220 ps margin case, which it runs whenever the supply is above 1.25 V, missed 26 counts at ss
and -40 C with 1.32 V, where the ring's own period is 373 ps. That case is meant for the fast
corner and is not a row.

The prescaler, mcml2cmos, strongarm, start_stop and halt benches then ran at all six crossings
on commit ``5c43556`` (``signoff sim`` of ``benches/crossings/crossings.toml``). The prescaler
missed no count (d 5.77 to 7.18 LSB), the converters' duty cycle was 52.5 to 54.5 %, and the
sampler and the control made no wrong decision or event. The halt bench gave no closer runt, two
stage-3 crossings at four crossings and three at ss transistors with bcs passives. At ff
transistors with wcs passives four of its eight stops each left one partial stage-3 excursion,
with run switching 0.35 to 0.50 ns after stop. Run falls a fixed CMOS delay after the phase-2
edge, and there the fast transistors put that fall too few LSB of the slow ring after the edge,
inside stage 3's transition. The crossings configuration had no halt_partials row, and it now
holds one. The miss stays in the open list with halt_window.

The crossings then gained ss and tt transistors with bcs passives at 85 C and 1.08 V, where
the prescalers ran at rest (see the prescaler notes), and a whole-converter span case at the ss
one. With the ten-unit clock driver the prescaler bench ran at all eight crossings (``signoff
sim`` of ``benches/crossings/crossings.toml`` on the working tree that became commit
``381b6ad``): no change of the core's live states at rest (resting clock swing 309 to 577 mV), no
missed count at the ring's rate and d 6.21 to 7.19 LSB. The span case read 32 and 705 (0.03
LSB), and a span run at the tt point, which has no row, 33 and 723 (0.02 LSB). The other block
benches met every row at the two new crossings in the same tree (lsb 29.68 and 28.96 ps,
lsb_supply 2.40 and 1.54 %, phase margin 121.6 and 106.0 deg, startup 1.51 and 0.42 %, duty
cycle 52.9 and 53.2 %, no wrong sampler decision or control event, two halt crossings, no runt
or partial excursion).

Stop swept over one period
--------------------------

``make sweep_stop`` ran the whole converter with 60 shots of 2 ns plus 7 ps per shot (413 ps in
all) at tt and ss_hot, on the circuit and benches of commit ``5a8ee8e``. The codes rose
monotonically in steps of 0 or 1 LSB at both corners (tt: 64 to 78 over 13.8 LSB of stop, LSB
29.94 ps; ss_hot: 59 to 72 over 12.5 LSB, LSB 32.99 ps). The first-stage circuit had fallen by
1 LSB five times in one period. The two runs took 101 CPU minutes.

It ran again on the circuit of commit ``559f131`` (the stop latch and the halt flop fed from
it), from the tree of commit ``dff62d9``. The codes again rose monotonically in steps of 0 or
1 LSB (tt: 64 to 78 over 13.8 LSB of stop, LSB 29.94 ps; ss_hot: 59 to 71 over 12.5 LSB, LSB
32.99 ps). The two runs took 75.3 minutes, summed.

Headroom at ss_cold
-------------------

The benches at ss, 1.08 V and -40 C give these levels in the clean-clone CI run of commit
``591ecb3`` (ring bench on the extracted ring, prescaler bench for the latch). The first-stage
levels are beside them.

.. list-table::
   :header-rows: 1

   * - node
     - level at ss_cold
     - first stage
     - note
   * - vbp, replica OTA output
     - 0.33 V
     - 0.32 V
     - NMOS-input OTA with a 6 um PMOS mirror
   * - vbn, tail bias
     - 0.49 V
     - 0.66 V
     - tail unit 6/0.5 um per 50 uA, 2 ID/gm 0.16 V
   * - ring stage tail drain, lowest while running
     - 0.206 V
     - 0.20 V
     - 43 mV over the tail's 2 ID/gm
   * - closer tail drain, lowest
     - 0.200 V
     - 0.16 V
     - run device 44 um in series
   * - latch tail drain
     - 0.207 V
     - 0.155 V
     - clock pair 6 um, clock levels 25 mV below the supply at the top
   * - latch clock pair sources
     - 0.29 V (track), 0.26 V (hold)
     - 0.29 V, 0.26 V
     -

Real-number model
-----------------

``model/tdc_core_model.sv`` stands in for the analog core when the logic runs in Icarus. It
holds the ring as six positions, each with a rising and a falling delay. The closer (position
0) drives phase 0 high unless run and phase 5 are both high, and stage K drives phase K to
follow phase K-1. Every crossing comes its block's rising or falling delay after the input
crossing that causes it, and a pulse shorter than a block's delay does not pass the block.
The idle ring rests with every phase high, so start launches a fall at phase 0, and each lap
is six falls and then six rises. The period is the sum of the twelve delays, and a difference
between the halves moves the bins without changing the period.

Run rises so that phase 0 falls ``start_delay`` after start, the closer's delay from run being
taken as its falling delay. The first stop after start sets the stop latch, which clocks the
samplers ``stop_delay`` later and switches run off ``halt_delay`` later. The closer then holds
phase 0 high and the ring runs down until every phase is high. Prescaler A counts the rising
and prescaler B the falling crossings of phase 3. Each is a Johnson counter that changes state
d after its crossing and starts a shot from the state that the last shot left (11 after
power-up, or a state that the testbench presets). The s_stop samplers read both prescalers at
the clock edge. Fine sampler K reads phase K as positive while its differential voltage is above
the sampler's offset, so near a crossing of slope S it sees the crossing offset/S late. A
positive offset therefore delays a rise and advances a fall.

Every time is rounded to a whole fs as it is read, so the crossings land exactly where their
delays add up. The logic test predicts each code from the delays alone, as the number of
crossings, as the samplers see them, from phase 0's first crossing to the clock edge, less one
and not below zero.

The model leaves out these effects:

* The period's drift over a shot and its change from shot to shot (about 0.006 % and 0.001 %
  at tt), so every lap takes the same time.
* The halt's retiming on phase 2's rising crossing. Run switches off a fixed ``halt_delay``
  after the stop latch sets, while the circuit's delay varies by up to one period with the
  stop's phase, so the model's crossings after stop are not the circuit's. The halt bench
  covers those.
* A stop edge shortly before start, which the circuit can take, while the model ignores every
  stop before start.
* The delay from launch to the sampler clock (see the note below).
* Sampler metastability, the s_stop samplers' offsets, the converters' delay to s_live and the
  shape of a runt.

The INL comes from sweeps of start-to-stop intervals through ``rtl/tdc_logic.sv`` around the
model (``make -s -C model sweep``). Each sweep has fine windows of two ring periods that start
0.1, 20 and 40.3 ns after start, stepped in quarter LSBs with every code step bisected to 1/256
LSB, and coarse points every 0.5 ns from 0.5 to 41 ns. A straight line is fitted by least
squares to the code transition levels of the fine windows. The INL is the largest distance of
a transition level from the line, in LSB of the line, or, if larger, the distance by which a
point's interval lies outside the span that the line gives its code. A point that reads code 0
counts only above the line's first code. ``inl_mismatch_lsb`` is the worst INL of ten sweeps
whose fine-sampler offsets each add a normal draw (seed 1) to the file's. Its sigma, 12.45 mV,
is the standard deviation of the 120 sampler offsets of the fine_dnl mismatch run (20 samples
at tt) in the CI run of commit ``889daad``.

``model/typical.params`` is a hand-made first version until the model bench regenerates it.
It spreads the ring bench's 29.843 ps LSB at tt over ten equal stage delays and two closer
delays of 1.12 stage delays, with equal rising and falling delays, slopes of 9 V/ns, no sampler
offset, d of 6.75 LSB, a stop path estimated at 85 ps, a start path 2.2 LSB longer (the code
offset at tt) and the halt bench's least stop-to-run delay, 254 ps.

These runs were made on the model as committed, in Icarus 13 on a machine shared with other
jobs:

.. list-table::
   :header-rows: 1

   * - run
     - parameter file
     - result
   * - ``make -s -C tests/logic figures``
     - ``model/typical.params``
     - 905 checks, failures 0, unknown_outputs 0, 15 s
   * - the same with the Johnson-order fault patched into a copy
     - ``model/typical.params``
     - failures 600
   * - ``make -s -C model sweep``
     - ``model/typical.params``
     - model_lsb_ps 29.8432 (the delays' sum over twelve), inl_lsb 0.0492, inl_mismatch_lsb
       0.1501, 9.4 s
   * - the logic test and the sweep
     - scratch file like ff_cold (27.6 ps, rising and falling delays 3 % apart, d 6.62 LSB,
       offsets of 5 mV sigma), not kept
     - failures 0, unknown_outputs 0; model_lsb_ps 27.6002, inl_lsb 0.0794, inl_mismatch_lsb
       0.1911, 10.7 s
   * - the logic test and the sweep
     - scratch file like ss_hot (32.9 ps, 5 % apart, d 6.87 LSB, halt 300 ps), not kept
     - failures 0, unknown_outputs 0; model_lsb_ps 32.9001, inl_lsb 0.0665, inl_mismatch_lsb
       0.1548, 9.3 s

The closer's 1.12 ratio alone gives 0.049 LSB of INL by hand, against 0.0492 from the sweep.
The model has not yet been compared with the transistors, which is the model bench's task.

Stop before the ring's first crossing read code 11
   The model's first stop latch took a stop as soon as it came after start. With ``stop_delay``
   2.2 LSB shorter than ``start_delay``, a stop within about 65 ps of start then clocked the
   samplers before phase 0's first crossing. The fine code was the idle 111111 (index 11),
   prescaler A was trusted and had not moved, and the logic gave code 11 instead of 0. The
   circuit's stop latch also waits for launch, and the close_stop bench reads code 0 for stops
   from 0 to 0.07 ns after start. The file has no delay for that path, so the model clocks such
   a stop's samplers in the middle of the first bin and halts the ring as much later. The logic
   now reads a sample before the first crossing as code 0 (see the note on stops with start at
   ff_cold), and the logic test moves the model's earliest sample before that crossing to
   check it.

Overflow case timed out on the model's ring
   The logic test's overflow case waited 1000 clock cycles, enough for 16384 laps of the old
   stand-in's 216 ps period but not of the model's 358 ps. It now waits for 16400 of the
   model's periods.

Parameter reader on Icarus 13
   A first reader held its names in a string array inside a class. Icarus 13 gave every element
   of such an array the last value written, ignored ``break`` in a ``for`` loop, stopped with a
   segmentation fault on a method call inside a ``for`` loop that declared its own variable,
   and read ``"\r"`` as ``r``, which split ``delay_rise_0`` in two. The reader is now a module
   with scalar strings and plain loops, and it compares carriage returns by their code.
