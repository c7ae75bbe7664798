ONARD design review
===================

The plan was reviewed once before any circuit existed, by reading and hand calculation, and a
second time by reading the plan against the specification. The first cut was then reviewed
against the specification with its own runs, and the revised plan by hand calculation (R11 to
R22, second table). Each table keeps the failing case that held, its severity, what the design
does about it and the test or run that covers it. C1 to C3 are the second reading's cases. All
figures quoted are from ngspice on the schematic unless a row says otherwise. Run S is
`signoff run signoff/onard.toml`, whose table build/signoff/onard/spec/table.md lists every
row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Unbanded, 2 f0 spreads over about 1.6 across the four corners against the test window's
       72/48 = 1.50: no single centre passes both the slow and the fast corner.
     - fatal
     - Three band pins FB2..FB0 switch MOS capacitance onto the first ring (see C1 for why not
       its current). A code per process is chosen by the production rule (see C2).
     - Row testmode_f16 at every corner; recorded run runs/band (f16 at every code at each
       corner and at the tester's conditions); the project's ``band`` row that checks the rule
       picks the locked code comes with the locked codes (later part).
   * - R2
     - At the slow corner the 57-64 GHz input lies 21-36 % above 2 f0, where a ring divider
       locks weakly.
     - fatal
     - Banding, and a ring with loop gain >= 1.5 (R3): the first stage locks from below 30 to
       83.9 GHz at 250 mVpp around 2 f0 = 60.7 GHz at tt (runs/lock).
     - Rows div16 and lock_60g_150mv at every corner; recorded run runs/lock (lock edges at tt,
       first stage at 250 and 150 mVpp, the chain at 250 mVpp; the chain at 150 mVpp is not yet
       searched).
   * - R3
     - A pure two-pole ring is stable; with the model's excess-phase delay off the loop gain at
       360 degrees may stay below 1 and the ring never starts.
     - fatal
     - Each pair drives the next through a 270 ohm base resistor (ilfd1_half); 600 uA per
       pair and 870 ohm loads give loop gain 1.63 to 1.73 at the four corners (1.33 with the
       first 400 uA / 1 kohm sizes, see doc/design-notes.md).
     - benches/loopgain.sp, project row ring_loop_gain (>= 1.5, every corner); testmode_f16.
   * - R4
     - A noiseless transient stays in the balanced state; growth from round-off is slow and
       numerical.
     - serious
     - Every deck seeds each ring with a 20 mV differential .ic; measure.py counts only after
       all four stages reach 80 % of their final swing and prints settle_ns.
     - chain, stage1, testmode and detector decks; tests/test_measure.py (settling cases).
   * - R5
     - The ring's swing at speed is tens of mV, not I R; a plain rectifier gives ~9 mV and the
       last ring cannot switch outdrv alone.
     - serious
     - Detector: AC-coupled rectifier against a no-swing replica, gain stage and follower;
       predrv: cascoded limiting pair with followers before outdrv.
     - Rows detector_delta (every corner, and 6 mismatch samples) and vout_swing.
   * - R6
     - A PTAT outdrv tail loses 22 % at -40 C and misses 300 mVpp.
     - serious
     - predrv and outdrv take the temperature-flat line VCSO; outdrv's tail is 8 mA.
     - Row vout_swing at ss_cold and ff_cold.
   * - R7
     - outdrv's off device sees about 1.65-1.75 V whatever VCC is, above the model's 1.6 V.
     - serious
     - One shared common-mode rppd (65 ohm; 45 ohm still gave 1.60 V at ff_cold).
     - Limit warnings on in every deck; chain prints vce_max_v, project row hbt_vce_max (<= 1.5
       V, every corner).
   * - R8
     - ~300 unit bases on VCS from a 50 uA replica lose 12-42 % of every tail to base current.
     - serious
     - Beta-helper followers drive VCS and VCSO.
     - benches/startup.sp prints tail_ua (the settled stage-1 tail); testmode_f16.
   * - R9
     - The plan's current sum was wrong.
     - minor
     - Re-added; the chain now draws 16.2 mA (40.6 mW at tt, `signoff run`, schematic), see README.
     - Row power.
   * - R10
     - VBE at 125 C was taken as 0.66 V; the model gives 0.70 V.
     - minor
     - Headroom figures use the model's values.
     - (no test: a figure in the plan)
   * - C1
     - Scaling every ring tail with the band code cannot move f0: the phase condition
       atan(wRC) + w tau = 90 degrees per pair has no current in it. Held: a trial ring (scratch
       deck, ideal tails, not kept) ran at 31.9 GHz with 600 uA and 33.7 GHz with 1300 uA per pair.
     - fatal
     - The band code switches HV PMOS capacitors (1:2:4, gate on the band line) onto the first
       ring's collectors; the bias lines carry no band scaling.
     - Recorded run runs/band (f16 against code at every corner); testmode_f16.
   * - C2
     - A die keeps one band code at every temperature, but choosing a code at each corner lets
       the slow die use two codes (one hot, one cold), and a part could lose lock with every row
       green.
     - serious
     - The production rule runs at the tester's stated conditions (27 C, 2.5 V) on each process;
       that one code is the corner parameter ``band`` of both ss_hot and ss_cold. Shown in
       runs/band (corners ss_tester and ff_tester).
     - runs/band; locking the codes into the corners, and the ``band`` row, come with the next
       part (the lock is the specification owner's).
   * - C3
     - The source may drive the pad up to 10 % above the stated amplitude, so a lock row at
       150 mVpp could pass at 165 mVpp.
     - serious
     - The decks calibrate the source to 98.5 % of the stated amplitude; measure.py fails the
       run when the pad's amplitude is above the stated value (+0.5 mV) or below 97 % of it.
     - tests/test_measure.py (over-driven and under-driven records fail); chain and stage1
       print vpad_pp_mv.
