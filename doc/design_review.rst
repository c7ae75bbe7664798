ONARD design review
===================

The plan was reviewed once before any circuit existed, by reading and hand calculation, and a
second time by reading the plan against the specification. The first cut was then reviewed
against the specification with its own runs, and the revised plan by hand calculation (R11 to
R22, second table), and the drawn first stage with its records and its sign-off cost (R23 to
R28, third table). Each table keeps the failing case that held, its severity, what the design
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
     - Three band pins FB2..FB0 switch capacitance onto the rings (see C1 for why not their
       current, and R11 and R19 for the bank on every ring). A code per die is chosen by the
       production rule (see C2).
     - Row testmode_f16 at every corner; the trim bench and row trim_code (the rule's code for
       each corner's die equals the benches'); recorded run runs/band (first cut, to be re-run).
   * - R2
     - At the slow corner the 57-64 GHz input lies 21-36 % above 2 f0, where a ring divider
       locks weakly.
     - fatal
     - Banding, and a ring with loop gain >= 1.5 (R3). The chain's lock edges at 250 mVpp
       were 22.2-38.4 GHz (lower) and 69.9-85.0 GHz (upper) over the four corners on the
       schematic with ilfd1's wire estimates (runs/lock/chain_250mv_schematic).
     - Rows div16 and lock_60g_150mv at every corner (run S); the chain's lock edges
       (runs/lock). With ilfd1 extracted and the faster ring 1 of R25 they are 26.9-38.1 GHz
       and 67.8-87.2 GHz over the four corners (runs/lock/chain_250mv).
   * - R3
     - A pure two-pole ring is stable; with the model's excess-phase delay off the loop gain at
       360 degrees may stay below 1 and the ring never starts.
     - fatal
     - Each pair drives the next pair's bases through 80 ohm, and the bank's base capacitors
       give the rest of the excess phase (ilfd1_half); 1.5 mA per pair into 530 ohm loads
       gives ring 1 a loop gain of 1.61 to 1.99 over the four corners at the corner's code and at
       code 0 (run S; 1.33 with the first 400 uA / 1 kohm sizes, see doc/design-notes.md).
     - benches/loopgain.sp, project row ring_loop_gain (>= 1.5, every corner); testmode_f16.
   * - R4
     - A noiseless transient stays in the balanced state; growth from round-off is slow and
       numerical.
     - serious
     - The chain, stage1, test-mode, detector and ilfd1_alone decks start from the operating
       point and kick each ring with a 5 ps current pulse across its first pair (an .ic seed
       left ring 1's collectors off their level, R23); the trim bench, which reads ring 1's
       frequency only, seeds it with a 20 mV .ic. measure.py counts only after all four
       stages reach 80 % of their final swing, and only a count whose halves agree (R23).
     - chain, stage1, testmode, detector and ilfd1_alone decks; tests/test_measure.py
       (settling and steady-state cases).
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
     - Re-added; the chain draws 51.8 mW at tt (row power, run S, ilfd1 extracted), see
       README.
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
     - The band code switches capacitance onto the rings' collectors (first HV PMOS
       capacitors, now MIM capacitors behind HV NMOS switches, design note 26); the bias lines
       carry no band scaling.
     - Trim bench (f16 at every code for the corner's die); testmode_f16.
   * - C2
     - A die keeps one band code at every temperature, but choosing a code at each corner lets
       the slow die use two codes (one hot, one cold), and a part could lose lock with every row
       green.
     - serious
     - The production rule runs at the tester's stated conditions (27 C, 2.5 V) on each die;
       every corner now carries its die (locked parameter ``die``), and benches/band.inc maps
       it to the rule's code, so ss_hot and ss_cold share the slow die's code.
     - The trim bench runs the rule for each corner's die; row trim_code (run S).
   * - C3
     - The source may drive the pad up to 10 % above the stated amplitude, so a lock row at
       150 mVpp could pass at 165 mVpp.
     - serious
     - The decks calibrate the source to 98.5 % of the stated amplitude; measure.py fails the
       run when the pad's amplitude is above the stated value or below 97 % of it.
     - tests/test_measure.py (over-driven and under-driven records fail); chain and stage1
       print vpad_pp_mv.

Review of the first cut and of the revised plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - ss_hot with the slow die's code: 64 GHz does not divide, because ilfd4 has no trim and
       free-runs at 3.0 GHz while rings 1 to 3 lock.
     - fatal
     - Band capacitance on every ring: FB2 and FB1 switch MIM capacitors on rings 1 to 4 by
       about the same fraction, FB0 on ring 1 alone. Each corner runs at its die's code
       (benches/band.inc).
     - Rows div16 and lock_60g_150mv at every corner, ilfd1 extracted (run S); the chain's
       lock edges at every corner on the schematic with wire estimates
       (runs/lock/chain_250mv_schematic). The edges with ilfd1 extracted are not run yet
       (signoff/pending, runs_lock).
   * - R12
     - The rule already put the slow die at code 0 and the fast die at code 7, so the drawn
       first ring, which only adds capacitance, had no code left.
     - serious, fatal once drawn
     - A larger bank: MIM capacitors with HV NMOS switches on rings 2 to 4, and on ring 1 HV
       NMOS capacitors on the collectors and the bases (design note 60). With ilfd1 drawn and
       extracted the rule keeps codes 7, 6 and 4 (design note 69), so the fast die has three
       codes in reserve either side. Not closed for the slow die, which keeps code 7: the range
       is 1.52 from code 0 to code 7 at tt extracted (1.56 on the schematic) where about 1.6 is
       needed, after three recorded attempts (runs/ring1, trim bench).
     - Row trim_code with ilfd1 extracted (run S); runs/band on the schematic with wire
       estimates. The reserve is listed open in signoff/pending (trim_reserve), and runs/band
       with ilfd1 extracted is not run yet (runs_band).
   * - R13
     - ss_cold: VCE 0.27-0.32 V in the tails of ilfd2, outdrv and predrv, because a follower
       that feeds a pair's base stacks two VBE on its tail; the chain reported only the
       largest VCE.
     - serious
     - Injection bases of rings 2 to 4 AC-coupled and biased from VBI (their coupling was
       shorted by inner nets spelled like the ports until design note 51); outdrv's bases
       AC-coupled onto a local two-diode level; predrv's pair Nx=4; ptat's CTAT follower given
       a wider mirror (design note 55).
     - The chain prints vce_min_v over every current source and bias transistor (the probe is
       generated from the cells); project row source_vce_min >= 0.3 V at every corner (run S).
   * - R14
     - ss_hot: the detector's bias source sat at VCE 0.09 V behind a fixed 17 kohm drop.
     - serious
     - The bias line is one flat unit through 3.5 kohm with an 11 kohm splitter, so the
       drop tracks the unit's own current; the source keeps 0.79-1.19 V.
     - source_vce_min (the source's base is on VCSO).
   * - R15
     - Detector offset: a sample at 6.7 mV, and 5 of 16 more under 100 mV; 82 mV at ss_cold.
     - serious
     - A two-stage limiter ahead of the rectifier, each stage with a bypassed emitter
       resistor (DC gain near 0.9), so the rectified step steers a fixed 200 uA away from a
       replica. Budget in the cell: 44 mV rectified at ss_cold against 4.3 mV of 3 sigma
       offset plus 32 mV wanted over a gain of 9.5.
     - Rows detector_delta and detector_delta_mismatch (run S); runs/mismatch: 30 samples at
       tt, least 310.3 mV, none under 100 mV (schematic with wire estimates). The planted fault
       ilfd1_uncrossed (a latched first ring) fails detector_delta at every corner.
   * - R16
     - 125 C: DET near 0.55-0.75 V put its follower at 1.52-1.57 V.
     - serious
     - DET is taken from a follower on the replica's collector, so DET stays above
       VCC - 1.25 V at every corner. The generated probe then found ilfd3-4's follower sinks
       and ptat's shunt near 1.5 V; each was given a collector resistor (design notes 56, 57).
     - hbt_vce_max at every corner and hbt_vce_max_mismatch in six samples (run S); the
       crossings run (runs/crossings, largest 1.441 V).
   * - R17
     - Test mode counted only the output: with a later ring dead or free-running, 16 fout can
       still read about 60 GHz.
     - serious
     - measure.py testmode also prints chain_ratio, the first ring's edges over the output's
       periods in the last half of each record.
     - Project row testmode_chain_ratio 7.99-8.01 (run S); tests/test_measure.py. The planted
       fault ring_uncrossed (ring 2 left uncrossed) makes it read 5.85 to 7.92 over the four corners (run S, faults
       check): caught at every corner.
   * - R18
     - Pads DC-terminated in 50 ohm to ground pull 1.4 mA through the base resistors and
       collapse VBI.
     - serious
     - 220 fF MIM coupling from each pad to its injection base, with 5 kohm from the pad to
       ground.
     - benches/testmode.sp's third record (pads DC-terminated), judged by testmode_f16 and
       testmode_chain_ratio (run S).
   * - R19
     - The trim's range cannot give every die a code of reserve at both ends with 8 codes of
       5.5 %.
     - fatal
     - Window from the drift after the trim (benches/trim.py) and a larger bank. Not closed,
       as R12: the best of three recorded attempts reached 1.59 with too little loop gain, and
       the kept bank gives 1.56 on the schematic and 1.52 with ilfd1 extracted (design notes
       27, 52-53, 60-61, 69).
     - trim_code; trim_reserve open in signoff/pending.
   * - R20
     - Loop gain falls toward the slow codes, and the quasi-static MOS model hides the bank's
       channel loss.
     - serious
     - The bank's devices use the kit's RF model (rfmode=1); loopgain.sp prints each ring at
       the corner's code and at code 0, and the Q at 30 GHz of ring 1's FB0 capacitor pair as
       the schematic has it (14.0 at tt, 10.8 at ss_hot, run S). runs/bank_q reads the bank's capacitors as
       the extraction gives them: Q 14.0 (collector) and 15.6 (base) at tt, channel in.
     - ring_loop_gain (run S). Ring 2 at code 0 was 1.37 at ss_hot and reads 1.61 with larger
       loads (design note 58); ring 1 at code 0 was 1.39 at ss_hot and with the MOS-capacitor
       bank and the extracted wiring reads 1.59 or more (design notes 60, 67).
   * - R21
     - A built-in offset large enough for 3 sigma exceeds the weak ring's rectified step.
     - serious
     - The limiter (R15) replaces the built-in offset.
     - As R15.
   * - R22
     - With the same band on every ring, a dead first ring still moves f16 with the code.
     - serious
     - FB0 acts on ring 1 alone (7 to 8 % of f16 at tt, trim bench, run S); the production test
       reads f16 at two codes that differ in FB0 only, and the chain ratio.
     - testmode_chain_ratio (run S); the planted fault ring_uncrossed fails it at every
       corner (R17).

Review of the drawn first stage
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R23
     - The chain's output edges drifted against the pad by 0.9-2.3 ps over the 32 counted
       periods at every corner, so the ratios read 15.9957-15.9978 and the test-mode ratio
       7.9948; the .ic seed left ring 1's collectors about 0.2 V off their level.
     - serious
     - Records start from the operating point with a 5 ps current kick on each ring; the
       injection coupling of rings 2 to 4 is a decade under the lowest frequency each passes
       (56, 110 and 225 ps). The drift that remains comes from the bias lines and ring 1's
       self-heating (about 3 and 5 ns), so the chain's lead-in is 7 ns (design note 74).
     - measure.py fails a run whose count over the two halves of its window differs by more
       than 2e-4 (tests/test_measure.py, both ways); runs/settle (settle time and drift at
       every corner); div16 and testmode_chain_ratio (run S): 15.9998 to 16.0000 and 7.99988 to 7.99994.
   * - R24
     - ring_loop_gain judged rings 2 to 4 on copies in benches/loopgain.sp, and the copies of
       ilfd3 and ilfd4 carried 3 kohm follower sinks where the cells carry 4.5 kohm.
     - serious
     - ilfd2 to ilfd4 are each a half cell and a ring cell, as ilfd1 is; the bench builds every
       broken ring from the half cells (design note 72).
     - tests/test_benches.py fails on any subcircuit with an npn13G2 defined in a bench;
       ring_loop_gain (run S).
   * - R25
     - The slow die at ss_hot, code 7, ilfd1 extracted: 64 GHz divides but 65 and 66 GHz do
       not, so the band's top is within 1 GHz of the first stage's upper edge; ring 1's
       frequency falls 9 % from ss_cold to ss_hot.
     - serious
     - Ring 1's phase resistors from 80 to 62 ohm and its tail from 3.0 to 3.3 mA (the tail
       holds its loop gain at ss_cold, code 0: 1.53); ring 2's phase resistors in rhigh, which
       falls 20 % by 125 C, with a 700 uA tail. Three recorded attempts, the third kept (design
       note 84). The dies keep codes 5, 7 and 3.
     - runs/lock/chain_250mv (make runs-lock, ilfd1 extracted): 55-66 GHz divides at every
       corner, the nearest edge 67.78-68.08 GHz at ss_hot; runs/top_of_band (attempts);
       runs/band/extracted (f16 against code); rows div16 and lock_54_66 in CI.
   * - R26
     - Sign-off took 59 minutes and 396 CPU-minutes on 8 cores (about 200 minutes on two
       cores): every record point sat on the 1 ps bound, the pad amplitude forced a second
       record, the trim ran the slow die twice, and the drawn bank was 146 single fingers.
     - serious
     - One record per chain run, the step bound chosen against a 0.5 ps reference (1.5 ps for
       the chain, 1 ps for test mode and trim, 2 ps for the detector), shorter test-mode and
       detector records, trim_code on three corners, and a bank of 62 wider fingers (design
       notes 73 and 75).
     - runs/step_bound; CI on a clean clone, measured and stated in the README: 25.2 minutes and 161.7 CPU-minutes on 8 cores (clean clone of 6977e57, run S), after b4274f1's 35.8 minutes and 182.6 CPU-minutes were cut (design note 83) and the model bench's lock runs set to 1/(35 fin) (design note 91).
   * - R27
     - `make demo` failed on a fresh clone, because the chain needs build/layout/ilfd1.gds.
     - minor
     - demo builds the layout first, and the README names the Python packages to install.
     - On a fresh clone of b5c73d6 with an empty HOME, the pip line and `make demo` passed;
       `make test` is what CI runs (clean clone of 6977e57, passed).
   * - R28
     - At ss, 2.7 V and 125 C (a point no corner visits) predrv's follower sinks reach 1.532 V
       while the chain divides 64 GHz.
     - serious
     - predrv's split resistors raised from 290 to 450 ohm: at 2.7 V and 125 C the sinks read
       at most 1.426 V, and the largest VCE of any HBT is the detector tail's 1.481 V (ff, 57
       GHz, ilfd1 extracted).
     - Row hbt_vce_max_2v7_125c at tt, ss_hot and ff_cold, 57 and 64 GHz, on the chain's record
       cut at 5 ns (benches/soa.sp); every HBT's largest VCE recorded in runs/soa.
   * - M1
     - The behavioural model's lock edges for the first stage at 250 mVpp against the
       extracted stage's, each found by bisection to 0.25 GHz (row model_agreement).
     - serious
     - The collector pole follows the next pair's tail (design note 90): 1.336 GHz with ring 1
       loaded as the top loads it (run S; 1.227 GHz in runs/model/tt, on the drawing before
       the collectors' Metal2 was narrowed). The model's excess at the top edge is not explained.
     - model bench in CI at tt; runs/model/tt, runs/model/before, runs/model/step.
   * - M2
     - The model's parameters must follow the circuit, not a typed-in run: a slip in the
       first stage has to move them.
     - serious
     - Planted fault ilfd1_tail_re_halved (tail emitter resistors at half length in schematic
       and layout): f0 moves 5.3 %, loop gain 2.55 to 3.79, swing 0.79 to 1.26 V in the
       model bench's block runs; trim_code catches it at tt and ff_cold.
     - [[fault]] in signoff/onard.toml, run by CI; runs/fault_tail_re.
   * - M3
     - A model lock test that accepts a ring beating slowly against its input widens the
       model's range (the weak-injection case read 20-30 % over Adler's width).
     - minor
     - The stroboscopic phase must hold over the whole window; the bench's transistor runs
       must read 1.999-2.001 input periods per ring period in each half of the window.
     - tests/test_model.py (Adler-type width at two small amplitudes, within 25 % and in
       proportion).
   * - M4
     - The model bench must load ring 1 as the chip does and hold the pad at 250 mVpp.
     - minor
     - Route estimates included, pad within 1 %, steps checked (design note 89).
     - tests/test_benches.py; runs/model/step.

