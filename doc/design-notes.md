# ONARD design notes: failures met, their causes and fixes

Each entry names the bench or run that showed it. All figures are from ngspice on the schematic.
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
