# ONARD design notes: failures met, their causes and fixes

Each entry names the bench or run that showed it. Figures are from ngspice on the schematic
unless an entry says extracted.
Entries 1 to 3 come from scratch decks of a trial ring (kit devices, ideal tail currents and
ideal wire capacitors) run while sizing the first stage; those decks were not kept.

## Rings

1. **Tail current does not tune the ring.** A first two-pair ring (ideal 2 x 400 uA tails,
   500 ohm, 270 ohm base resistors) ran at 31.9, 32.6, 33.1 and 33.7 GHz for 600, 800, 1000 and
   1300 uA per pair: 2.2 times the current moved f0 by 6 %. Cause: with excess phase in each
   stage, steady oscillation needs atan(wRC) + w*tau = 90 degrees per pair, which has no I in it;
   more current only raises the swing. The plan's band scaling of the VCS reference (about 6 % a
   step) would have moved f0 by well under 1 % a step. Fix: the band code switches HV PMOS
   capacitors onto the first ring's collectors (ilfd1_half); the bias lines are not banded.
2. **No oscillation at the starting sizes.** 400 uA per pair with 500 ohm loads and 20 fF of wire
   did not oscillate at all in a noiseless transient; with injection applied the ring died above
   2 f0, so the lock range had no upper side (lock from 30 to 64 GHz only with 2 f0 = 65 GHz).
   Cause: loop gain below 1 at the 360-degree point (the review's R3). Fix: higher gain per
   stage (loads of 0.87-1 kohm, 2 fF of wire, base resistors), then the lock range of a trial
   ring spread to 40-100 GHz around 2 f0 = 75 GHz.
3. **Band switches across the base resistors lowered f0.** HV PMOS in parallel with the excess-
   phase resistors were meant to cut the resistance; their channel capacitance to the gate
   outweighed that (code 0 at 22.1 GHz, code 7 at 15.0 GHz) and the off-state junctions loaded
   the ring. Fix: use that effect on purpose, as MOS capacitors with source and drain on the
   collector, smallest width 0.5 um, binary 1:2:4; code 0 is the fastest.
4. **Loop gain 1.33 at tt** (benches/loopgain.sp) with 400 uA per pair and 1 kohm loads, below
   the project's 1.5. Fix: 600 uA per pair (a 12-unit injection tail), loads cut to 870 ohm to
   hold the DC drop: 1.63 to 1.73 at the four corners (`signoff run`, loopgain bench).

## Bias (ptat, inbias)

5. **Follower collector resistor** (VCS beta helper): no single value kept VCE <= 1.5 V at
   ff_cold and left headroom at ss_hot, where the loads' base current reached about 165 uA.
   Fix: a diode-connected npn in the collector.
6. **Q2's VCE 1.51 V at ff_cold** with a 4 kohm split resistor. Fix: 5.7 kohm.
7. **QA above the model's 1.6 V (1.68 V) during start-up at ff_cold**: a split resistor drops
   nothing before current flows. Fix: a diode cascode (QCA).
8. **TEST switch off at ss, 2.3 V, -40 C**: an HV NMOS alone (gate at VCC, source at VBI) had
   0.8 V of drive, 19 Mohm. Fix: an HV PMOS beside it (a transmission gate).
9. **VCSO leaned PTAT** (96.8 to 102.6 uA over temperature). Fix: PTAT share 0.7 of the core,
   CTAT resistor retuned.
10. **Start-up shut-off HBT stalled the chain's transient** ("timestep too small, initial
    timepoint" at the saturated shut-off transistor carrying ~2 uA, the kit's self-heating
    trap). Fix: an HV NMOS shut-off switch with the same 0.7 V threshold.
11. **VBI from a follower** cannot give 1.5 V at 2.3 V, -40 C (its base would need ~2.4 V).
    Fix: a shunt regulator (VBE multiplier with a PTAT correction).

## Output path and detector

12. **predrv into outdrv's ~200 fF input**: 1 mA with 250 ohm loads gave 117 mVpp out for 40 mVpp
    in. Fix: a cascoded 1 mA / 450 ohm pair with 1 mA followers.
13. **predrv's off device at 1.86 V** with followers into outdrv. Fix: the cascode.
14. **outdrv's off device at 1.60 V at ff_cold** with a 45 ohm common-mode resistor. Fix: 65 ohm.
15. **outdrv's tail VCE 0.15 V at ss_cold.** Fix: pair Nx=8, follower Nx=4 (now 0.22-0.35 V).
16. **Bias and sink transistors at 1.7-2.2 V VCE.** Fix: series rppd splits.
17. **A detector replica fed the inputs' common mode** left the emitters at ~0.2 V at ss_cold.
    Fix: coupling capacitors and a shared bias line; the detector then ignores the input level
    when the ring's tail is off.
18. **A PTAT sink on DET** could not keep its VCE between 0.3 and 1.5 V at both ss_hot and
    ff_cold. Fix: a resistive pull-down.

## Measurement

19. **A whole-number edge count misread a correct divide-by-32 as 31.97** when an output edge fell
    on a pad edge. Fix: the count is interpolated (whole pad periods plus the fractions at both
    ends); a missed edge still moves the ratio by 1/32.
20. **ngspice reads an unknown node in a B-source as 0 V**, so a wrong port name would hide an
    HBT from vce_max_v. Fix: gen_vce.py takes the nets from the deck's xdut line and lists the
    port-to-net map it used.
21. **A mismatch sample read 16.011 at 60.5 GHz** (tt, 250 mVpp) although every stage's last periods
    were exactly 2, 4, 8 and 16 input periods: the count started as soon as the stages had their
    swing, while the first ring's phase was still pulling in and the HBTs' self-heating (a few
    ns) still moved the chain's delay. Fix: the ratio counts the last 32 output periods of the
    record (which starts after 4 ns of settling).
22. **Pad amplitude 3 % low** at 70 GHz (241.4 mVpp for 250) after calibrating the source on the
    first 0.3 ns: the core's input impedance changes once the first ring pulls in. Fix: the
    calibration pre-run lasts 1 ns and reads the pad over 0.6-1 ns. Runs where the chain is not
    locked can still fall below 97 %; measure.py fails them, and the lock sweep counts them as
    not locked (their reason is in runs/lock/log.txt).
23. **"No pad edge around the counting window"** when the record's last first-stage edge came
    after the pad's last edge. Fix: only output edges with pad edges on both sides are counted.
24. **HBT VCE 1.51 V at tt** in ilfd4's follower sinks (collector at the follower output, about
    VCC - 0.9 V). Fix: a series rppd of 0.3 V in every follower sink of the rings.
25. **HBT VCE 1.56-1.58 V at ss_hot** (chain, all three input frequencies): the detector's DET
    follower, collector on VCC and emitter at DET, which starts low (about 0.55 V at 125 C) and
    rises slowly into its 10 pF. Found by probing every HBT's VCE over the ss_hot chain. Tried:
    1.1 kohm in its collector. The chain still read 1.570 V there (the follower 1.566 V: the drop
    is small while DET is low), and with the ring running the follower saturated, so DET's
    difference at ss_hot fell from 158 to 59 mV (`signoff run`, in the CI run of that commit).
    Taken out again. DET's range (about 0.55 V hot to 1.8 V cold) leaves no single collector
    drop: the detector's output stage is to be redesigned (signoff/pending).

## Trim and rings (corners work)

26. **The HV PMOS band capacitor is lossy at 30 GHz.** The quasi-static MOS model hid the
    channel's resistance. With `rfmode=1` one unit read Q = 2.5 (6.1 fF on, 2.0 fF off), and
    ring 1 stopped oscillating at the slow codes even with 1 um units. Fix: each bit is a MIM
    capacitor on either collector with an HV NMOS switch (rfmode=1) between their lower plates.
    One unit then reads Q = 5.25 at tt, 3.51 at ss_hot, 5.43 at ss_cold and 7.98 at ff_cold
    (benches/loopgain.sp, bank_q, schematic).
27. **The bank's range is capped by its loss.** The largest bank that still oscillates at code 0
    at ss_hot moves f16 by 1.26-1.27 from code 0 to code 7; 2/4 um and 2.25/4.5 um units stopped
    the ring at code 0 at tt. The production rule needs about 1.6-1.7 to keep every die one code
    from either end, so the slow die trims to code 7 and the fast die to code 0 (trim bench,
    schematic). Open; signoff/pending.
28. **A wide device for the 4-unit bit was not binary.** Codes 3 and 4 gave the same f16 (56.6
    and 56.8 GHz at tt). Fix: the bits scale by MIM area and switch width; the sweep is monotonic.
29. **Ring 3 free-ran at only 0.04-0.1 V** with 850 ohm of excess-phase resistance. Fix: 2 kohm.
30. **Loop gain at code 0 was low**, 1.32 (ring 1) and 1.41 (ring 2) at tt. Fix: ring 1's tail
    from 2.4 to 3.0 mA; ring 2 at 300 uA per pair with 1.35 kohm and 1 kohm base resistors;
    ring 3 at 200 uA with 2 kohm. 330 ohm base resistors on ring 1 also raised its gain but
    slowed f16 to about 52 GHz, so they were not kept. At ss_hot and ss_cold code 0 still reads
    under 1.5 (signoff/pending).
31. **The fast die left the tester's window** after the 3.0 mA change (67.45 GHz against its
    67.28 GHz edge at the time). Fix: ring 1's loads from 435 to 460 ohm.
32. **The trim bench took 4.5 CPU-minutes a corner.** Fix: 1 ps steps over 3.5 ns, about 2.8.

## Detector and output path (corners work)

33. **The first detector followed the gain pair's offset** with the tail off (a small
    rectified step and a gain of about 200). Fix: a two-stage limiter ahead of the rectifier, so
    that the rectified step steers a fixed current away from a replica.
34. **One limiter stage had a gain of only 2.3 at 30 GHz** (AC run at tt). Fix: two stages.
35. **A limiter with a DC gain of about 20** unbalanced the rectifier with the ring off: three
    tt samples gave 178, 142 and 46 mV against 343 mV nominal. Fix: split tails with an 800 ohm
    emitter resistor bypassed by 2 x 216 fF, which leaves a DC gain near 0.9.
36. **The limiter tails reached 1.39-1.42 V of VCE at ff_cold.** Fix: splitter resistors.
37. **The detector bench's operating point failed at ff_cold** (NaN) with an .ic on ring 1's
    collectors. Fix: the ring is started by a 5 ps current kick, which is left off in the
    tail-off run (releasing it there stepped DET up, and the held peak read 207 instead of
    310 mV at ss_cold).
38. **outdrv's bases on VBI** pulled VBI from 1.497 to 1.413 V at ss_hot and put the off device
    at 1.548 V at ff_cold. Fix: a local two-diode level behind 0.5 pF coupling capacitors.
39. **predrv's bias source reached 1.533 V** at ff_cold with the new output path. Fix: its
    splitter from 10 to 12 kohm.
40. **A 1 pF, 2 kohm output coupling** let the output's delay drift by 5 ps over 3-12.5 ns at
    ss_hot and the ratio read 16.0049. The time constant was cut to 0.5 ns; the output's period
    then matched ring 4's to 0.007 ps. This fits the cause but was not isolated further.

## Layout of ilfd1

41. **LVS found no ilfd1_half**: signoff takes the schematic from the cell's own files. Fix:
    both files are listed in signoff/ilfd1.toml.
42. **LVS refuses the schematic's wire estimates** (cparasitic). LVS matches on a copy of the
    cells without them. They stay in the cells while signoff/onard.toml still simulates ilfd1
    as its schematic, so LVS is listed open until the extracted ilfd1 replaces the schematic in
    the whole-chip runs.
43. **DRC**: pSD.b (bank pSD 0.21 um apart, resistor pSD 0.20-0.24 um from the npn rings),
    M2.d/M3.d (lone via pads of 0.29 um), M1.b (via pads 0.16 um from an npn's emitter Metal1).
    Fix: one pSD box a bank, resistor rows moved out, pads of at least 0.4 um, flat pads.
44. **Routing b1 on Metal3 under a1's Metal3** doubled their coupling (0.34 to 0.68 fF) and
    lowered the extracted free-running frequency by 2.3 % (first-cut sizes, ss_hot). Fix: the
    detector follower moved, so no collector runs beside the other phase.
45. **Magic lumps a node's diffusion onto one MOS.** With the HV PMOS bank, one unit on each
    collector got as = 5.9-6.25p and ps = 66 um (0.6p and 4.18 um drawn) and the others 0.
    The kit's HV MOS junction adds a conductance that grows with area (at 30 GHz, 0.54e-4 S at
    as = 0.6p, 4.1e-4 S at 6p, with 0.6 fF more capacitance; scratch AC run of one unit, tt), so
    the extracted ring ran faster than drawn (ss_hot 55.0 against 52.7 GHz with the drawn areas
    restored by hand). The MIM bank replaced that bank. Its extracted switches get their own
    areas (shared inner strips split between fingers) and keep rfmode=1.
46. **TM1.a, 12 errors**: the TopMetal1 column of a collector ended on the middle of the FB0
    plate (1.26 um wide), leaving a step under the 1.64 um minimum width. Fix: the column runs
    over the whole last plate. A variant with the MIMs clustered beside the collectors also had
    an M2.b notch (0.135 um between a bar and its via pads); it was not kept.
47. **The drawn bank is slower than its estimate.** The extracted collectors carry 9.5-10.2 fF
    (2.1 fF of it a1 to b1) against the schematic's 2 fF, and the switch nodes 2.4-5.2 fF
    against 0.3-1.2 fF. At ss_hot, at the slow die's code 7, ilfd1 alone then free-runs at
    22.8-23.3 GHz and does not divide 57-64 GHz (signoff run signoff/ilfd1.toml, extracted);
    tt, ss_cold and ff_cold divide at all three frequencies. Clustering the MIMs by the
    collectors (6.9 fF on a1, 4.5-6.4 fF on the switch nodes) and thinner feeds did not help.
    The slow die has no faster code left (note 27), so the ring itself must be re-centred for
    the drawn capacitance. Open; signoff/pending.

## Measurement (corners work)

48. **The chain's transient operating point failed at every corner** after the cells changed:
    the VCE probe still named nets that no longer existed, and ngspice reads an unknown node in a
    B-source as a new floating node. Fix: the probe is remade (`make vce`);
    tests/test_gen_vce.py fails when the committed probe differs from what its own command makes.
49. **The test-mode chain ratio read 8.13 at ss_cold** although ring 1 and the output ran at
    exactly 8 to 1 at the end of the record: the count started once the output had its swing,
    while the later rings were still pulling in. Fix: only the last half of the record counts.
50. **A chain run took 12-20 CPU-minutes** and the whole sign-off about 85 minutes on 8 cores.
    Timing 2 ns of the chain at tt (scratch runs of the signoff deck): the VCE probe as
    B-sources cost 40 % (83 s against 49 s), the switches' NQS channel (rfmode=1) about 38 %,
    the bank pull-downs nothing measurable, and the 0.4 ps step bounded every point. Fix: the
    probe is computed after the analysis (a nutmeg script from gen_vce.py, same figures:
    tt 60.5 GHz reads vce_max 1.459 V and vce_min 0.433 V as before), and the transient step
    is 1 ps, 16 points a 64 GHz period. Ring 1's output crossings moved by at most 0.05 ps of
    its 33 ps period and its swing by 5 mV of 200 mV. A free-running ring reads about 0.3 %
    slower at 1 ps (test mode at tt, input open: 58.95 against 59.14 GHz), which the trim
    bench already used. A chain run at tt now takes 4.4 minutes.
51. **ilfd2-4's injection bases were never AC-coupled.** The inner nets ip and in had the
    ports' names in another case, and ngspice folds case, so each coupling capacitor was
    shorted and its 10-20 kohm bias resistor pulled the previous follower's output towards
    VBI. The bases sat at the follower's level and the tails of ilfd1 and ilfd2 at 0.25-0.27 V
    of VCE at ss_hot and ss_cold. The same pull starved VBI's shunt: VBI started at 1.12 V at
    ss_hot and was still rising through 1.29 V at the end of the record (chain, scratch run
    with the probe's nets written out). Fix: the nets are injp and injn. At the operating point
    VBI is then 1.450 V at ss_hot and 1.469 V at ss_cold, and ilfd2's tail has 0.51-0.55 V.
    tests/test_cells.py fails on any inner net spelled as a port.
52. **A stepped load does not tune ring 1 far enough.** We tried to trim ring 1 by its load
    resistance with a tail step that holds I R at 0.69 V. In scratch AC decks of ring 1's
    broken loop (tt, 9 fF of wiring on each collector, bank removed) 1310, 460 and 330 ohm with
    1.05, 3.0 and 4.2 mA gave f360 of 25.4, 35.9 and 39.9 GHz. That is a range of about 1.57 for
    four times the current. Cause: with excess phase, f0 follows the load R only as about R^-0.35,
    because the base resistor and the next base set half the phase. A VCC-side switch behind the
    resistor can't isolate its capacitance either. An HV PMOS has about 5.6 kohm um at tt and
    8.6 kohm um at ss_hot, so w Ron Coff is near 1 at 30 GHz, and the node behind the resistor is
    shorted at RF once Ron is a small part of the branch. Not kept. Open (runs/ring1).
53. **LV NMOS bank switches lowered the range and the gain at code 0** (runs/ring1/attempt_1,
    schematic). With 9 fF on each collector, LV switches on an rhigh divider of the band line
    and 175 ohm base resistors, f16 at tt moved by only 1.22 from code 0 to code 7. Ring 1's gain at
    code 0 read 1.48 at tt, 1.24 at ss_hot and 1.10 at ss_cold. Cause: one unit's off capacitance
    (MIM in series with the switch junctions, overlap and wiring) is still a third to a half of
    its on capacitance. The collector's share of f0 is only about (15 fF + C)^-0.5, so the node's
    capacitance would have to change by about 2.7. The LV channel has 1.06 V of gate drive at
    2.3 V and is lossier than the HV switch when cold. Not kept. Open.
54. **The chain's record ran out at ss_cold** (57 GHz, and one mismatch sample at tt, 150 mVpp):
    32 output edges followed the settling time where 33 are counted. After ilfd2-4's coupling
    was mended (note 51) the later rings pull in more slowly, and the rings settled at 4.4-4.8 ns
    where the record allowed 4 ns. Fix: the record starts its 34 output periods after 6 ns.
55. **ptat's CTAT follower QB had 0.28 V of VCE at ss/2.3 V/-40 C.** Its collector hangs from
    the diode-connected HV PMOS MC, whose VSG reached 1.20 V there on two fingers, and its
    emitter sits one VBE up. Fix: MC has four fingers and its mirror MD eight, so the ratio and
    VCSO stay as they were. VSG falls to 1.07 V and QB keeps 0.42 V (operating point of ptat
    with unit loads, ss_cold). The least source in the chain at ss_cold is then predrv's tail at
    0.35 V (hand-run chain deck, 60.5 GHz).
56. **The follower sinks of ilfd3 and ilfd4 reached 1.53 V of VCE at ff/2.7 V/-40 C.** At that
    corner the sink carries only 86 uA, so the 3 kohm in its collector took 0.26 V, and the
    follower's output rises to VCC - VBE when its side of the ring is off. Fix: 4.5 kohm. The
    largest VCE at ff_cold is then ptat's QSH at 1.47 V; the sinks keep 0.9 V or more at
    ss_cold (hand-run chain decks, 60.5 GHz, schematic).
57. **ptat's shunt QSH reached 1.52 V of VCE in a mismatch sample at tt** (chain at 60 GHz,
    150 mVpp, sample 4, schematic). Its collector sat on VBI itself, so its VCE was VBI, which
    mismatch moves by a few tens of mV above its nominal 1.48 V. Fix: 10 kohm between VBI and
    its collector. The shunt's current does not depend on its VCE, so VBI stays within 2 mV at
    every corner, and QSH keeps 1.09-1.30 V (runs/ptat).
58. **Ring 2's loop gain at code 0 read 1.37 at ss_hot** (loopgain bench), under 1.5, while
    tt, ss_cold and ff_cold read 1.58-1.69. Cause: at ss_hot the bank's switch channel is
    lossiest. Ring 2's FB2 unit reads Q = 4.1 at 12 GHz there against 7.0-11.2 at the other
    corners, and a lossless bank would give 1.88 (scratch AC decks of ring 2's broken loop).
    Wider switches trade the loss for off capacitance: twice the width gave 1.61 but slowed
    code 6 by 8 %. A grounded switch on each plate sees the full channel instead of half and
    did worse. Fix (runs/loopgain/attempt_1): loads from
    1330 to 1740 ohm for more gm R, base resistors from 1000 to 840 ohm to hold the frequency.
    Code 0 then reads 1.61 at ss_hot and 1.86-1.99 elsewhere. Ring 2 free-runs within 1.2 % of
    its old frequency at every code, the tail is unchanged, and the chain at ss_hot, 60.5 GHz
    still divides, its VCE figures within 2 mV of the old ones. The loop-gain bench's copy of
    ring 2's half and the planted fault ring_uncrossed.patch changed with the cell.
59. **A latched first ring still read 82-111 mV of DET difference** (detector bench with ilfd1's
    cross-over left uncrossed, tests/faults/ilfd1_uncrossed.patch, four corners, schematic).
    The ring showed 1 mV of swing, yet DET jumped from 1.305 to 1.473 V within 1 ns of the
    start kick and then fell by only 14 mV a nanosecond. Cause: DET's 10 pF pad load against
    the 10 kohm pull-down holds any peak for about 100 ns, and the bench reads DET at 5-6 ns.
    A tester's DC reading comes long after that time constant, but a record that long was
    not simulated. The bench then did not show that DET rejects a stopped ring at tt,
    ss_cold and ff_cold. Fixed by note 63.
60. **An HV NMOS capacitor bank on collectors and bases kept ring 1's gain but not its range**
    (runs/ring1/attempt_2, schematic, 9 fF of drawn wiring on each collector). Each bit had HV
    NMOS capacitors with gates on both collectors and both bases, and their sources and drains
    on one net, a virtual ground for the ring, driven by an inverter on the band line. Base
    resistors were 80 ohm and loads 530 ohm. One unit of 4 um reads 10.9 fF inverted and 3.0 fF
    off at Q 7.5 (30 GHz, tt), about twice the figure of the MIM and switch unit, and the bases
    take as much of the bank as the collectors because their sensitivity is 0.8. Ring 1's gain
    read 1.57-1.89 at code 0 and at every rule's code, and the chain divided 60.5 GHz at ss_hot.
    But f16 at tt moved by only 1.56 from code 0 to code 7, and the slow die's codes 6 and 7
    met at 58.2 GHz, 4.4 % under the window's centre, so it still trims to code 7. Cause: the
    off capacitance and the loss of the units still cost speed at code 7 and gain at code 0.
    Kept in cells/ilfd1_half.spice, because it meets ring 1's loop gain at code 0 where the MIM
    bank could not, and gives the fast die two codes in reserve. The band codes of the dies
    became 7, 5 and 2 (benches/band.inc). The range stays open (trim_reserve), and
    layout/ilfd1.py still draws the MIM bank.
61. **The same bank traded for speed and range lost ring 1's gain at ss_cold** (runs/ring1/
    attempt_3, schematic). 67 ohm base resistors and 2 um, 6-finger units raised the range at
    tt to 1.59 and the slow die's band by 2.3 %, still 2.1 % under the centre, while ring 1's
    gain fell to 1.46 at ss_cold, code 0. Cause: along this element's frontier 3.6 % of speed
    and 1.8 % of range cost 7 % of gain (scratch AC decks of ring 1's broken loop). Not kept.
    Open.
62. **The crossings run skipped both passive/transistor crossings** (runs/crossings.py): the trim
    bench had picked codes 4 and 5 on them, but the script read rule_code from run.log and
    post.log, while a command bench prints into command.log, so it saw no code and ran none
    of their benches. It also judged no VCE figure, because its pattern did not allow the
    "at=" that meas prints after a value. Fix: runs/sweep_lib.py reads command.log too and
    accepts that tail; runs/band_sweep.py and runs/lock_mismatch.py use its reader instead of
    their own copies.
63. **The detector bench read start transients, not DET's level** (benches/detector.sp,
    schematic). With the pin's 10 pF on DET from the start, a start kick left its peak on the
    pin for about 100 ns, in the running record and in the tail-off record alike, so the old
    figures held 30-45 mV of pumping (ff_cold read 367 mV, off level 1.824 V against 1.452 V
    settled). Fix: the bench switches the pin's 10 pF onto DET at 2 ns, charged to DET's
    operating point, after the start transients on DET's own 10 kohm and 20 fF have died
    away. The latched ring of tests/faults/ilfd1_uncrossed.patch now reads -1.4 to 5.4 mV at
    the four corners and the good ring 293-364 mV (signoff sim, detector bench, schematic,
    read at 5-6 ns). The follower charges the pin ever more slowly as it nears its level, so
    at ss_hot DET still rose by 22 mV from 5-6 ns to 7-8 ns (1.486 to 1.508 V). The record
    was lengthened to 8 ns and DET is read at 7-8 ns; the figure still errs a little low.
64. **The chain's mismatch record read no sample** (runs/lock_mismatch.py). signoff names each
    sample's folder by its own seed (110001 to 110030 for --seed 11), and the script looked for
    folders 1 to 30, so its first table listed 30 samples with no value. Fix: the samples are
    numbered in the order of their seeds, the seed is kept in the table, and --collect-only
    reads the folders of a finished run again.

## Layout of ilfd1 with the MOS-capacitor bank

65. **DRC NW.e1 and TGO.a at the inverters' ntap.** An ntap inside the thick-oxide box needs
    0.62 um of NWell and 0.27 um of ThickGateOx around it. Fix: both boxes reach 0.62 um past
    the ntap.
66. **DRC pSD.j1.** The ptaps on the inverters' GND line had their pSD 0.19 um from the NMOS
    gate poly, where the rule asks for 0.40 um inside thick oxide. Fix: the ptaps moved
    0.25 um up.
67. **The drawn bank carries more fixed capacitance than the schematic's estimates**
    (signoff extract, capacitance only). Each base reads 4.9-6.1 fF against 2 fF, and each
    bit net 8-15 fF against 0.5-1 fF, while the collectors read 9.2 fF against 9 fF. A copy
    with the bank's transistors removed and every wire kept put about 1.8 fF a base and
    2.7 fF a collector on the transistors themselves (poly beyond the active area and fringe
    to the source and drain strips, which Magic counts as wiring); the base risers and gate
    strips add about 2.2 fF over the earlier base routing. Dropping the poly gate bars, so
    that facing rows' fingers meet with one contact each, saved only 0.2-0.3 fF a node and
    was not kept. The loop-gain bench now loads ring 1's half cells with the extracted
    figures (9.3 fF a collector, 6.1 and 4.9 fF on the bases of pairs A and B).
68. **Magic lumps a bit net's diffusion onto one finger**, at 3.4-5.4 times the drawn area
    (xa_t2: 23.6 against 7.0 pm2); every other finger gets none. The junction sits on the
    bit net, a virtual ground, so it loads only the common mode. Not mended; the extracted
    ilfd1 divides at every corner with it.
69. **The extracted first ring runs about 8 % slower than its schematic with estimates**
    (trim bench at the tester's conditions: the fast die's code 2 read 59.8 GHz on the
    schematic and 55.0 GHz extracted, the typical die's code 5 60.9 against 57.4 GHz, the
    slow die's code 7 60.3 against 57.0 GHz). The base wiring of note 67 is one cause; the
    other is that signoff simulates the extracted RF MOS capacitors finger by finger, with
    up to 20 % more gate capacitance than one device of ng fingers. The two were not
    separated by a run. Fix: the rule's codes on the extracted view are 7, 6 and 4
    (benches/band.inc), and the tester's window follows the extracted test-mode records
    (benches/trim.py). The range from code 0 to code 7 at tt fell from 1.559 to 1.519, so the
    slow die keeps code 7 with no code above it (trim_reserve).
70. **The schematic fault was no longer caught once ilfd1 was extracted** (whole run in a work
    copy, faults check). tests/faults/ilfd1_uncrossed.patch uncrosses ilfd1's schematic, but
    every whole-chip bench now simulates the extracted layout, so the faulty copy read the
    same detector_delta as the clean one; the same run gave no chain figures at all, because
    the VCE probes name the tail emitter nets rt1-rt3, which the extraction had named at
    random (the three tail branches are alike, so LVS cannot tell them apart). Fix: the patch
    also takes ilfd1's layout key out of the copy's configuration, so the benches simulate the
    patched schematic, and layout/ilfd1.py labels rt1-rt3 in the top cell.
71. **CI took 79 minutes and 527 CPU-minutes once ilfd1 was extracted** (.ci/run on a clean
    clone of 2bbb0e7, 8 cores), against 21 minutes and 143 CPU-minutes with ilfd1 as its
    schematic. Cause: signoff simulates the extracted RF MOS capacitors finger by finger, 146
    HV NMOS devices where the schematic has 30, so each chain run costs about twice as much;
    13 of the 22 chain runs also repeated their whole record to correct the pad amplitude,
    and each trim bench runs four ngspice at once. Open (signoff/pending, ci_time): fewer,
    wider bank fingers, a pad calibration that needs no second record, and fewer trim workers
    are the candidates, each to be checked against the rows it touches.

72. **The loop-gain bench judged rings 2 to 4 on copies of their cells.** benches/loopgain.sp
    wrote its own ring2_half to ring4_half and its own followers, and the follower sinks of
    rings 3 and 4 still carried the 3 kohm that note 56 had replaced by 4.5 kohm, so a change
    to a ring cell did not reach ring_loop_gain. Fix: ilfd2 to ilfd4 are each split into a half
    cell (one pair with its loads, excess-phase resistors, node capacitance, bank share and
    collector wire loads) and the ring cell that wires two halves, as ilfd1 is. The bench builds
    every broken ring from the half cells, and its follower sinks are mended to 4.5 kohm. A
    test in tests/ fails when a bench defines a subcircuit that holds an npn13G2, apart from the
    unit-source replica loads of the ptat and startup benches. The split leaves every netlist
    the same, and the test-mode bench at tt reads the same f16 (59.73-60.88 GHz) and chain ratio
    (7.9966) as before. With the 4.5 kohm sinks, ring 3's loop gain falls by up to 0.0024 and
    ring 4's moves by less than 0.0005 at tt and ss_cold, and ring 2's does not move. The
    followers, sinks and tails of the broken loops are still written out in the bench and must
    be changed with the ring cells.

73. **The extracted bank made every whole-chip run about twice as slow as its schematic**
    (note 71). Cause: signoff simulates the extracted RF MOS capacitors finger by finger, and
    ring 1's bank of 0.4 um fingers gave 146 HV NMOS instances where the schematic has 30.
    A chain run at 60.5 GHz and 250 mVpp at tt took 472 s of CPU. Fix: each bank capacitor
    is one finger repeated 1, 2 and 4 times, 1.6 um on the collectors and 0.92 um on the
    bases, so the weights stay exact and the extraction holds 62 HV NMOS (104 devices in all
    against 188). One AC run of a unit (runs/bank_q) reads Q at 30 GHz, channel inverted,
    of 14.0 and 15.6 at tt for the new fingers against 13.7 and 13.1 for the old ones.
    A first cut kept the old W in 1.25 and 0.75 um fingers. It ran the first ring 6.4-7.2 %
    fast (test mode at tt, f16 63.57-65.27 against 59.73-60.88 GHz), because the kit's RF
    model gives every finger about 0.11 um of extra charge width, so the same W in fewer
    fingers has 10-20 % less capacitance, and the collectors' extracted wiring fell by
    1.6 fF with the poly ends. The widths were raised until f16 matched (1.55 and 0.9 um read
    +0.5 to +0.95 %). The layout grew by 6.9 um in height (7332 against 6551 um2).
    The schematic's bank devices now carry pre_layout=0. With few wide fingers the kit's
    pre-layout fringe adds about 1.6 fF a device on top of the extracted wiring that the
    loop-gain bench adds, and ring 1's broken loop crossed 360 degrees 13 % lower at the
    corner's code (25.6 against 29.4 GHz at tt). With pre_layout=0 it crosses within 0.5 %
    of where it did, and ring 1's gain at code 0 reads 1.63-1.97 against 1.59-1.94 (loop-gain
    bench with its wiring loads unchanged). The trim bench keeps codes 6, 7 and 4 (run in a
    copy with three workers in place of four). The steps grew, because each new capacitor
    switches about 15 % more capacitance over the same off capacitance and the wiring fell,
    so f16 from code 0 to code 7 spans 1.564 at tt against 1.519, and the slow die's code 7
    reads 57.95 against 57.05 GHz.
    Figures at tt, each run on one thread (`signoff sim`, extracted ilfd1):

    | figure | 0.4 um fingers | 1.6 and 0.92 um fingers |
    |---|---|---|
    | chain, CPU (user) | 472 s | 277 s |
    | chain, ratio | 15.9977 | 15.9977 |
    | chain, vout_pp_mv | 432.25 | 432.26 |
    | chain, p_mw | 50.812 | 50.812 |
    | chain, vce_max_v | 1.3504 | 1.3518 |
    | chain, vce_min_v | 0.5026 | 0.5026 |
    | test mode, f16 open, terminated, DC-terminated (GHz) | 59.73, 60.88, 60.88 | 59.57, 60.91, 60.92 |
    | test mode, CPU (user) | 325 s | 196 s |
    | extracted devices (HV NMOS) | 188 (146) | 104 (62) |
    | trim bench, f16 at codes 0, 6 and 7 (GHz) | 43.45, 61.39, 65.98 | 42.53, 61.61, 66.52 |

    The chain run still exceeds 4 CPU-minutes. Both runs repeated their record to correct
    the pad amplitude, and the same run with ilfd1 as its schematic took 220 s.
    With the new bank the fast die's test-mode f16 at ff_cold reads 1.021 times its trim
    reading (63.02 against 61.70 GHz, whole run in a clean clone), above the 1.017 the window
    allowed for, so the tester's window is now 54.45-68.47 GHz (benches/trim.py). The rule
    keeps codes 6, 7 and 4.

74. **The chain's counts had not settled when they were read** (chain at tt, 60.5 GHz, 250
    mVpp, 0444df4's bench, 1 ps). Over the 32 counted periods the ratio read 15.99657 over the
    first half and 15.99878 over the second, 2.2e-3 apart. Cause: the decks seeded every
    ring with an .ic that held ring 1's collectors about 0.2 V off their operating level, so
    each coupling network started off its level and the output edges drifted against the pad
    for nanoseconds. Fix: the chain, stage1, test-mode and ilfd1_alone decks start from the
    operating point, and a 5 ps current kick across each ring's first pair starts the rings.
    The injection coupling of ilfd2 to ilfd4 was also cut to a decade under the lowest
    frequency each passes (50 fF with 1.1, 2.2 and 4.5 kohm: 56, 110 and 225 ps, where it was
    1, 1.5 and 4 ns), with a follower current about five times what the base resistor draws at
    full swing. outdrv's input coupling (0.5 pF and 1 kohm, 318 MHz) was already a decade
    under 3.56 GHz. measure.py now fails a run whose count over the two halves of the window
    differs by more than 2e-4.
    With the kick, the old and the new coupling gave the same counts (tt, 10 ns lead-in,
    1 ps, with the earlier bank of 0.4 um fingers): over 8-period windows the ratio read
    15.9994 at 3.4 ns and crept to 15.99998 by 12 ns in both, so the coupling networks were not what set the remaining drift. The drift
    is in the output path's delay (ilfd4's output edge to the output pins', 17.97 ps at 3 ns
    and 17.85 ps at 15 ns), while the supply current creeps from 20.11 to 20.34 mA with a
    time constant of about 3 ns. A scratch copy with self-heating off in every schematic HBT
    (selft=0, not kept) showed the same creep (19.55 to 19.77 mA) and drift, so it is the
    settling of the bias lines after the rings start (ptat's beta-helper loops, whose
    dominant poles are 2.4 pF) and the self-heating of ring 1's devices (rth times cth of an
    npn13G2 is about 5 ns). Neither is a coupling network, and neither was changed. The
    chain's lead-in is therefore 7 ns. In the settle record (runs/settle, 1.5 ps) the halves
    agree within 2e-4 from 3.7-4.7 ns on, and every window from 7 ns on agrees within 8.8e-5
    at every corner, under half the limit; from 6 ns on the largest is 1.3e-4 (tt). The
    stage1 deck, which no row runs, counts 32 first-stage periods: with a 2 ns lead-in its
    halves were 2.4e-4 apart at tt, and with 4 ns they agree (tt only), so it takes 4 ns.
75. **Sign-off cost over its budget** (note 71). Each cut was measured on the rows it touches
    at tt (runs/step_bound, runs/settle, and note 73 for the bank).
    - One record per chain run. Before, the pre-run started the source at a fixed 0.5 V, about
      1.6 times what the pad needs, and read the pad at 0.6-1 ns, before ring 1 had pulled in,
      so 13 of 22 runs recorded twice. The pre-run now starts the source at 1.25 times the pad
      amplitude and reads the pad at 1-1.5 ns. It also runs at the record's own step, because a
      record at 2 ps read the pad 1.7 % under a pre-run at 1 ps (the step damps the input
      coil). In CI's run of 97bdbd2 every chain run's first record read the pad at 98.4 to
      99.3 % of the stated amplitude, inside measure.py's window, and none recorded twice.
    - The step bound. Against a 0.5 ps reference at tt (runs/step_bound), the chain's figures
      hold at 2 ps (output swing +0.05 %, VCE within 0.3 mV), but its count's halves came out
      2.5e-4 apart, over the steady-state limit; at 2 ps they wander by about 2e-4 from window
      to window (a settle record of the earlier bank at 2 ps). At 1.5 ps the figures hold
      (swing +0.03 %, VCE within 0.1 mV, the same ratio) and the halves creep as smoothly as
      at 1 ps, so the chain takes 1.5 ps: 122 s of CPU at tt against 179 s at 1 ps. Test
      mode's f16 moves by -1.1 % at 2 ps and by -0.25 to -0.30 % at 1 ps, so test mode and
      the trim bench keep 1 ps. The detector's difference is within 0.04 mV at 2 ps, which
      it takes (45 s against 74 s).
    - The test-mode records stay at 8 ns. f16 settles within 1.5 ns, but the chain ratio
      creeps for longer: with 6 ns records the ff_cold record's halves were 2.2e-4 apart
      (7.99970 and 7.99992, whole run in a clean clone), over the steady-state limit. The
      detector's tail-off record is 4 ns, since DET sits at its level from the start there.
    - The trim bench's ss_hot and ss_cold decks are the same deck at the tester's conditions,
      so trim_code runs at tt, ss_hot and ff_cold.
    With these and the bank of note 73, CI on a clean clone of 97bdbd2 passed in 21.4 minutes
    and 123.1 CPU-minutes on 8 cores, against 59 minutes and 396 CPU-minutes for 0444df4.
76. **The ring-2 fault errored at ss_cold instead of failing its row.** With ring 2 left
    uncrossed (tests/faults/ring_uncrossed.patch), rings 3 and 4 run free, and at ss_cold the
    test-mode count slips against ring 1: 7.263 over the first half of the window and 7.277
    over the second (input open), or 7.395 and 7.392 (terminated). The steady-state check
    of note 74 then failed the run, so the fault counted as not caught. Fix: a count whose
    halves differ by more than 1e-2, or which lies more than 1e-2 from a whole number, is no
    settling drift of a divider but an output that does not follow its reference. measure.py
    then gives the half farther from a whole number, with a note, and the row judges it. In
    CI's run on a clean clone of 97bdbd2 the faulty chain reads 5.32 to 7.46 over the four
    corners (7.29 to 7.46 at ss_cold) against 7.99-8.01, so the fault is caught at every
    corner.
77. **Recorded sweeps ran on a stale drawing.** After the wider-finger bank (note 73) was
    merged, the settle and step-bound records and the first start of the band and lock sweeps
    simulated the earlier GDS: `signoff sim` extracts build/layout/ilfd1.gds as it finds it,
    and the runs-* targets did not depend on the layout (the test-mode f16 of the step-bound
    record matched the earlier bank's to five digits, which showed it). Fix: every runs-*
    target depends on `layout`, and the four records were made again on the rebuilt drawing
    (b5c73d6's cells); the stale ones were not kept.
78. **The model's first lock runs all ran at 60 GHz.** The model bench wrote each run's
    frequency before the template's own `.param fin=60e9`, and ngspice keeps the last value,
    so every bracket end divided 60 GHz and the bench read the lower bracket's inner end as
    not divided. Fix: the bench's settings and the corner's header go after the template's
    body, so the corner's die also reaches band.inc's code as it does in signoff's decks.
79. **The first model missed the lower edge by 3.9 GHz.** Attempt 1 (runs/model/attempt_1)
    set the tail node's capacitance from f0 alone and fitted a tanh to the injection pair's
    steering. The extracted stage divides from 35.36 to 80.77 GHz at 246 mVpp, the model
    from 39.25 to 79.61 GHz. Its ring ran free at the transistors' f0 but with 17 % less
    swing, so the injection moved it too little at the low end. Fix (attempt 2): the
    measured steering table, the tail's roll-off normalised at 0.1 GHz, and two figures
    (f0 and the swing at the next base) setting two parameters (the collector capacitance's
    large-signal factor kappa and the tail node's Ce/I0): 1.95 GHz. Attempt 3 (runs/model/tt)
    fits the stage transfers over 5-50 GHz around the ring's own frequencies: 1.74 GHz. The
    lock test of the model was also too loose (a ring beating slowly against the input read
    as locked); it now asks the stroboscopic phase to stay put over the whole window.
80. **The model locks too easily above 70 GHz.** Against the least pad amplitude of the
    extracted stage (runs/sensitivity) the model agrees at 40-50 GHz (164 against 165 mVpp at
    40 GHz) but needs 105 and 190 mVpp at 75 and 80 GHz where the transistors need 132 and
    231. A tail node whose voltage follows the log of the pair's current (an extra lag at low
    current) moved those to 109 and 193 mVpp only, on a scratch copy that was not kept. The
    cause is not found; model_agreement stays unmet at 1.74 GHz (signoff/pending).
81. **The sensitivity run's 20 mVpp bracket end failed its pad check.** With the first ring
    running free, its kickback through the injection bases lifts the pad's peak-to-peak
    over the stated 20 mVpp, and the bench fails a pad off its amplitude rather than judge
    the point. Fix: the bracket starts at 50 mVpp; at 60 GHz that end already divides, so
    the record gives "at most 50 mVpp" there.
82. **CI went over its budget.** The model bench (about 11 CPU-minutes, two lock runs at a
    time over eight bisection steps) and the tail-resistor fault, whose trim_code rerun takes
    the trim bench at three corners (about 18 CPU-minutes), took CI on a clean clone of
    b4274f1 to 35.8 minutes and 182.6 CPU-minutes. Mended in note 83.
83. **Where CI's time went.** Alone at tt, the model bench took 942 s of CPU, a trim corner
    420 s for five codes (84 s a code) and the test-mode bench 285 s with 4.7 minutes of wall
    time for its three records in a row. The trim deck ran gear integration at reltol=1e-4,
    which no other deck uses: at ngspice's defaults, as the test-mode bench, a code costs
    31 s and reads f16 0.13 % higher (tt, code 6). Fixes, each checked at tt:
    - The trim bench runs the defaults and reads codes 1, 3, 5 and 7, then the one code the
      rule still needs (four or five codes in place of eight). On a rising f16 this keeps
      what reading every code keeps (tests/test_trim.py, 40 random curves), and the bench
      fails if the codes it reads do not rise. 120 s of CPU at tt. The tester's window is
      re-derived from its basis (runs/trim): 54.30-69.20 GHz, which keeps codes 6, 7 and 4.
    - The test-mode bench runs its three input conditions side by side (benches/testmode.py):
      same figures to six digits, 1.7 minutes of wall time in place of 4.7.
    - The model bench searches 16 GHz brackets (28-44 and 72-88 GHz) and simulates a
      bracket's end only when its search closes on it: twelve lock runs in place of eighteen,
      484 s of CPU. Its edges moved with the grid: 35.38 and 80.88 GHz, edge_err 1.648 GHz.
    - The tests run beside the sign-off runs.
84. **The slow die did not divide 66 GHz at 125 C, and ring 1 was the limit.** The chain at
    ss_hot, 66 GHz, kept ring 1 at 29.1-29.4 GHz with ring 2 following it at half; ring 1 with
    its own loads divided 66 GHz until the top's route estimates (10 fF on each output to
    ilfd2) were added. Speeding ring 2 alone (rhigh phase resistors, which fall 20 % by
    125 C) did not help. Fix (runs/top_of_band, attempt 3): ring 1's phase resistors go from
    80 to 62 ohm, about 6 % faster at every corner, and its tail from 3.0 to 3.3 mA, which
    buys back the loop gain at ss_cold, code 0 (1.43 without it, 1.53 with it). Ring 2 keeps
    the rhigh resistors and a 700 uA tail. The dies now keep codes 5, 7 and 3, and the slow
    die's f16 at code 7 reads 61.40 GHz at the tester's conditions, near the window's centre.
    The tester's window moves to 55.20-68.99 GHz (runs/trim).
85. **The rppd PCell draws no resistor shorter than 0.5 um.** The phase resistors were first
    shortened to 0.4 um in the schematic and the layout script; the drawn and extracted
    resistor stayed at 0.5 um, so LVS would have failed. The width sets their value now.
86. **ilfd1_alone's 2 ns lead-in was too short for the faster ring.** At ss_cold, 64 GHz, the
    count's halves came out 2.2e-4 apart. Fix: 3 ns, as stage1.sp's 4 ns showed at tt.
87. **predrv's follower sinks went over 1.5 V at 2.7 V and 125 C.** No corner visits that
    point (the corners reach 2.7 V only at -40 C). There, with the chain dividing 64 GHz at
    250 mVpp, predrv's sinks XQSP and XQSN reached 1.557, 1.537 and 1.573 V at tt, ss and ff
    (each process at its die's code, ilfd1 extracted). The followers' emitters sit highest when
    hot, because their VBE falls, and the 290 ohm split resistors took only 0.29 V off the
    sinks. Fix: 450 ohm split resistors. The sinks now read at most 1.429 V at 2.7 V and 125 C
    and at least 0.415 V at ss_cold (source_vce_min's worst device stays predrv's tail, 0.339
    V). The largest VCE at that point is now the detector's tail XQTR, 1.479 V (ff, 57 GHz).
    Row hbt_vce_max_2v7_125c judges the point at every process (runs/soa). With the faster
    ring 1 of note 84 the record reads the sinks at 1.426 V and XQTR at 1.481 V, with ring 1's
    output follower xqf2 between them at 1.441 V (runs/soa, remade).
88. **The model row was met once the stage changed, not the model.** With ring 1's 62 ohm phase
    resistors and 3.3 mA tail, the model bench at tt reads the extracted stage's edges at
    36.38 and 79.88 GHz and the model's at 37.57 and 80.68 GHz: edge_err 1.195 GHz against
    1.5 (runs/model/tt). The model itself is unchanged, and the excess at the top edge of note
    80 is smaller on this stage but its cause is still not found. Below its lower edge the
    stage locks at 3:2 (1.5 pad periods a ring period, runs/model/tt/lock.log), which the bench
    counts as not divided; the model's lock test counts a 3:2 lock near 20 GHz as divided,
    so its brackets stay above 28 GHz.

89. **The model bench judged a first stage lighter than the chip's.** Its decks loaded ilfd1
    with ilfd2 and the detector but not the top's route estimates (10 fF on each of o1p and o1n,
    5 fF on each of d1p and d1n). It accepted a pad from 0.97 to 1.00 of 250 mVpp and ran the
    model at the lock runs' mean, about 246 mVpp. Its 1.5 ps step bound read the free-running
    ring 0.7 % slow, and at 80 GHz, eight steps an input period, it moved the upper edge about
    1 GHz low. Fix: both decks include benches/stage1_loads.inc, whose route loads a test ties
    to cells/onard.spice. Two short pre-runs and, where needed, further records hold the pad
    within 1 % of 250 mVpp. Lock runs were bounded at 1/(50 fin) and the free-running ring at
    0.25 ps, where f0 moves 0.02 % at 0.125 ps. The unchanged model then missed the row at
    1.852 GHz, its lower edge 37.23 GHz against the stage's 35.38 (runs/model/before). The
    search brackets are 8 GHz wide now (40-32 and 76-84 GHz), so each side takes five halvings.
90. **The model left the 2:1 lock 1.9 GHz above the stage.** Both hold a 2:1 lock well below
    the lower edge that the bench finds from rest. The stage, locked at 36 GHz and stepped to
    33 GHz, kept dividing. The model, stepped down from a lock, kept dividing to 35 GHz. Both
    scratch runs were not kept. The edge is therefore where a ring started from rest falls into
    2:1 rather than 3:2, and it is set by how the ring behaves with its tails held apart. With
    the tails held at 0.49 and 1.51 I0 by the block deck's steering current, the stage ran
    free at 29.66 GHz and the model at 30.33 GHz (scratch runs). The stage transfers showed the
    cause. Each stage's slow pole rises with the next pair's tail, from 25.1 to 29.0 ps over
    0.35 to 1.65 I0, because the next pair's diffusion charge loads the node. The model held
    the pole fixed. Fix: the collector pole follows the next pair's tail while that pair
    conducts in its linear region (the sech^2 of its transition), with the slope fitted from
    the stage transfers at the steering points (2.27 ps per I0). The model's edges move to
    35.79 and 81.60 GHz against the stage's 35.63 and 80.38, and edge_err is 1.227 GHz
    (runs/model/tt). With the tails held apart as above, the mended model runs at 29.83 GHz
    (scratch run). With pads 1 % either side and other start-up seeds, the model's upper edge
    reads 81.35-81.70 GHz (scratch runs), so edge_err stays under 1.33 GHz. The model's excess
    at the top edge (note 80) is larger now and its cause is still not found. At 60-80 GHz and
    250 mVpp the model's tail modulation lies within 4 % of the one read from the stage's
    collectors with its ring running (scratch runs).
    These were also tried on scratch copies and not kept:
    - The tail transfer applied to each harmonic of the steering left the lower edge at
      37.18 GHz.
    - The pole load without the linear-region factor gave 36.18 and 82.27 GHz.
    - A collector capacitance that falls with the swing raised the lower edge to 37.6-38.1 GHz.
91. **The model bench made CI's wall time 28.8 minutes.** At 1/(50 fin) the bench took about
    1070 CPU-s at tt, against 484 s before, and it starts late in the run, after every locked
    row before it, so CI on a clean clone of 39cb5f2 took 28.8 minutes and 167.1 CPU-minutes.
    Fix: lock runs at 1/(35 fin). Scratch runs at 1/35, 1/50 and 1/100 of an input period
    divided 80.25 GHz and 35.625-35.75 GHz at all three, and 80.375 GHz at 1/100 alone. The
    bracket ends of the bench's search read the same at 1/100 but one (runs/model/step).
92. **A point at the lower edge could not hold its pad.** At 35.5 GHz the first record fell
    into the 3:2 lock with the pad at 0.974 of 250 mVpp; the source raised 2.6 % gave the 2:1
    lock with the pad at 1.025, and back again. The two locks load the pad differently, so at
    the edge no source holds it within 1 %, and the bench stopped on its pad check. Fix: a
    point whose records put the pad both over and under its band counts as not divided, which
    places the lower edge at 35.63 GHz (runs/model/tt). At 1/(100 fin) the same point held its
    pad in the 2:1 lock and divided (runs/model/step), so the lower edge is known to one
    bisection step. The row is set by the upper edge.
93. **Mn.e counts the parallel run over a whole line.** Metal2 beside a line wider than
    0.39 um needs 0.24 um where the two run side by side over more than 1 um. The kit's KLayout
    deck, and signoff's drc with it, measures the run edge pair by edge pair, so a collector line
    whose pad and strap step by 15 nm passes it at 0.215 um over a 1.225 um run. Fix: the ring
    collectors' Metal2 over pair B's and the output follower's emitter straps is 0.2 um high,
    0.26 and 0.245 um clear of them (layout/ilfd1.py, COLLECTOR WIRING); lone via pads keep
    0.29 um for the minimum area. The kit's deck (maximal, deep and flat) reads no error, and a
    scratch check that takes the run over whole lines reads none on any metal.
94. **Edges on straight lines between rows beat with the row grid.** On rows 1.5 ps apart the
    pad count over each first-stage period at 60.5 GHz moves by up to 3.4e-4 in a sawtooth 26
    output periods long (the beat of the 16.53 ps pad period with the rows), so the two
    16-period halves of a settled count can read 2e-4 apart, the settle check's limit: in CI's
    run on a clean clone of bce5cfa, ilfd1_alone at tt, 60.5 GHz, and the chain's mismatch sample
    1 at tt, 60 GHz, read 2.1e-4 and gave no value. Fix: measure.py takes each edge from the
    cubic through four rows; the same records read 2.2e-5 and 9.1e-5, and over all of that run's
    stage1, chain and test-mode records of the rows (the planted faults' records slip, as
    meant) the largest difference of the halves is 1.0e-4. In 16 more mismatch draws of the
    chain at tt, 60 GHz and 150 mVpp (seed 2, scratch run on d78e401) every draw divides and
    its halves read 6.0e-5 to 9.8e-5 apart, where the straight line read 6e-6 to 1.8e-4: a
    steady difference in every draw, half the check's limit, whose cause was not looked for.
    ilfd1_alone at 57, 60.5 and 64 GHz at the crossings (tt at 2.3 and 2.7 V by -40 and 125 C,
    ss at 2.7 V hot and cold, ff at 2.3 V and 125 C; 21 scratch runs on d78e401) divides
    everywhere with its halves at most 2.4e-5 apart, where the straight line read up to 2.1e-4.
