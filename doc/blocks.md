# ONARD blocks and their interfaces

ONARD is one leaf cell a file under `cells/`. The top `cells/onard.spice` wires them and is not a
signoff cell itself. Every cell uses the kit's devices only (npn13G2, rppd, cap_cmim, HV MOS with
junction areas given, cparasitic for the wire estimates of undrawn cells) and no ideal or
controlled source. No own subcircuit is instantiated with m=; instances are repeated instead.
ilfd1 is drawn (layout/ilfd1.py, 112.85 x 64.97 um) and every whole-chip bench simulates its
extracted netlist, so its schematic carries no wire estimates. The routes between blocks are
estimated in cells/onard.spice until the top is drawn.

Currents and levels in the tables are from ngspice on the schematic (ilfd1 as drawn where a
table says so): the chain, detector,
test-mode and loop-gain benches of the README's run S and each block's own bench runs recorded in
doc/design-notes.md. Where a table says "about", the figure is a rounded bench reading at 27 C.

## Bias lines

- **VCS** is the PTAT base line of the ring tails. A unit source is one npn13G2 Nx=1 with its
  emitter to ground through rppd w=1u l=3.6u (about 1 kohm). It carries 100 uA at 27 C,
  proportional to absolute temperature. A source of k units is npn13G2 Nx=k over
  rppd w=k*1u l=3.6u.
- **VCSO** uses the same unit, at 100 uA flat over temperature. It feeds predrv, outdrv and the
  detector's output stage.
- **VBI** is the DC level of the injection bases, about 1.48 V, flat over supply and temperature,
  from a shunt regulator in ptat. The injection bases of ilfd2 to ilfd4 are AC-coupled and biased
  from VBI through 1.1-4.5 kohm, so the ring tails keep their headroom at 2.3 V, -40 C.
- ptat drives VCS and VCSO through beta-helper followers, so a block only hangs bases on them.

## Band code

FB2..FB0 form the code (FB2 the most significant bit). inbias inverts each pin into a band line
BN2..BN0. A high band line puts capacitance in, so code 0 is the slowest and code 7 the
fastest. On ilfd2 to ilfd4 it closes an HV NMOS switch between two MIM capacitors on the
collectors. On ilfd1 it drives a small inverter whose output is the common source and drain net
of HV NMOS capacitors on the collectors and the bases. That net is a virtual ground for the ring.
Pulled low, it inverts the channels (capacitance in); high, about a third remains.
FB2 and FB1 act on every ring with the same fraction of its node capacitance. FB0 acts on ilfd1
alone, so a tester sees the first ring's own step. The production rule's code for each die is
in benches/band.inc and is checked by the trim bench.

## Top

| Port | Direction | Level | Load or source in the benches |
|---|---|---|---|
| VCC, GND | supply | 2.3-2.7 V | supply through 0.5 ohm and 1 nH; about 13 pF of MIM decoupling inside |
| INP, INN | in | 0 V DC, AC-coupled inside | 100 ohm differential source, lumped pad (40 fF, 2 ohm a side) and 235 pH coil with Q = 10 (benches/input.inc); may be DC-terminated in 50 ohm to ground |
| OUTP, OUTN | out | CML, 50 ohm back-terminated | 100 ohm differential, 100 fF a side |
| TEST | in | CMOS 0 / VCC, high = test mode | 1 kohm; 2 uA pull-down inside |
| FB2, FB1, FB0 | in | CMOS 0 / VCC, static | 1 kohm; 2 uA pull-down inside each |
| DET | out | DC, VCC - 1.25 V (ring stopped) to about VCC - 0.9 V (running) | 1 Mohm in parallel with 10 pF |

## ptat

| Port | Direction | Level | Load |
|---|---|---|---|
| VCC, GND | supply | 2.3-2.7 V | 0.38-0.55 mA (runs/ptat) |
| VCS | out | PTAT base line | every ring tail, follower sink and the detector's limiter |
| VCSO | out | flat base line | predrv, outdrv and the detector's bias and rectifier tail |
| VBI | out | about 1.48 V | injection base resistors of every ring |

Its operating point at the four corners, with the chain's 82 unit loads on VCS and 114 on VCSO,
is in runs/ptat/summary.md (benches/ptat.sp, `make runs-ptat`). At tt a unit carries 100.2 uA
on VCS and 100.0 uA on VCSO, VBI is 1.475 V and ptat draws 473 uA.

## inbias

| Port | Direction | Level | Load |
|---|---|---|---|
| VCC, GND | supply | 2.3-2.7 V | about 10 uA (pull-downs) |
| VBI | in | about 1.48 V | two 2 kohm base resistors |
| INP, INN | in | pads, 0 V DC | 220 fF MIM with 4 fF of bottom plate, 5 kohm to ground |
| IJP, IJN | out | VBI | ilfd1's injection bases |
| TEST | in | CMOS, high = test | 2 uA pull-down; drives the HV transmission gate between IJP and IJN |
| FB2, FB1, FB0 | in | CMOS, static | 2 uA pull-down each |
| BN2, BN1, BN0 | out | CMOS, static, high = capacitance in | switch and pull-down gates of every ring's bank (BN0 on ilfd1 only) |

## ilfd1

| Port | Direction | Level | Load |
|---|---|---|---|
| VCC, GND | supply | 2.3-2.7 V | about 4.2 mA at 27 C |
| INP, INN | in | VBI from inbias, 57-64 GHz | Nx=2 injection bases |
| VCS | in | PTAT base line | 42 unit bases |
| BN2, BN1, BN0 | in | CMOS, static | the bank's inverters, 1 um HV PMOS and 0.5 um HV NMOS gates, one in each half |
| OP, ON | out | followers at 400 uA, about VCC - 1.2 V | ilfd2's 50 fF coupling capacitors and the route |
| DP, DN | out | followers at 200 uA | the detector's 75 fF coupling capacitors and the route |

ilfd1_half is one ring pair with its loads, excess-phase resistors and band bank: BP and BM are
the pair's bases, CP and CM its collectors (530 ohm to VCC), NP and NM the outputs through 80 ohm
to the next pair's bases, E the 1.5 mA tail node, BN2..BN0 the band lines of its inverters. It is its own cell
because benches/loopgain.sp builds broken rings from it.

As drawn, ilfd1 takes 112.85 x 64.97 um (7332 um2). Extracted, it carries 211.9 fF of wiring:
7.9-8.0 fF on each collector, 5.2-5.3 fF on each base of pair A, 4.1 fF on each base of pair B
and 9-15 fF on each bit net (signoff extract, capacitance only; runs/layout).

## ilfd2, ilfd3, ilfd4

| Port | ilfd2 | ilfd3 | ilfd4 |
|---|---|---|---|
| VCC, GND | 1.0 mA | 0.6 mA | 0.4 mA |
| IP, IN (in, AC-coupled) | 28.5-32 GHz, 50 fF | 14.25-16 GHz, 50 fF | 7.1-8 GHz, 50 fF |
| VBI (in) | two 1.1 kohm (56 ps) | two 2.2 kohm (110 ps) | two 4.5 kohm (225 ps) |
| VCS (in) | 10 units | 6 units | 4 units |
| BN2, BN1 (in) | switch gates 2 x 4 / 2 x 2 um | 2 x 2 / 2 x 1 um | 2 x 1.6 / 2 x 0.8 um |
| OP, ON (out) | followers, 200 uA | followers, 100 uA | followers, 100 uA, to predrv |

Per pair: ilfd2 300 uA into 1.74 kohm with 840 ohm base resistors; ilfd3 200 uA into 2 kohm with
2 kohm and 5 fF of fixed MIM; ilfd4 100 uA into 4 kohm with 4.2 kohm and 3.6 fF.

Each ring cell wires two half cells, ilfd2_half to ilfd4_half, as ilfd1 does: pair A drives pair
B straight and pair B drives pair A crossed. The ring cell keeps the input coupling, injection,
tail, followers and output routes. A half is one pair with its loads, excess-phase resistors,
node capacitance (ilfd3 and ilfd4), its share of the band bank and its collector wire loads.
They are their own cells because benches/loopgain.sp builds broken rings from them.

| Port | ilfd2_half | ilfd3_half | ilfd4_half |
|---|---|---|---|
| VCC, GND | supply | supply | supply |
| BP, BM (in) | the pair's bases | the pair's bases | the pair's bases |
| CP, CM (out) | collectors, 1.74 kohm to VCC | collectors, 2 kohm to VCC, 5 fF MIM | collectors, 4 kohm to VCC, 3.6 fF MIM |
| NP, NM (out) | through 840 ohm to the next pair's bases | through 2 kohm | through 4.2 kohm |
| E | 300 uA tail node | 200 uA tail node | 100 uA tail node |
| BN2, BN1 (in) | switch gates 4 / 2 um and two 0.3 um pull-downs each | 2 / 1 um and pull-downs | 1.6 / 0.8 um and pull-downs |

## predrv

| Port | Direction | Level | Load |
|---|---|---|---|
| VCC, GND | supply | 2.3-2.7 V | about 3 mA |
| IP, IN | in | ilfd4's followers, VCC - 1.0 V common mode, 40-400 mVpp | Nx=4 bases |
| VCSO | in | flat base line | 31 unit bases |
| OP, ON | out | followers at 1 mA, 0.45 V a side | outdrv's 0.5 pF coupling capacitors and 10 fF |

## outdrv

| Port | Direction | Level | Load |
|---|---|---|---|
| VCC, GND | supply | 2.3-2.7 V | 8 mA tail plus its bias |
| IP, IN | in | predrv's followers, AC-coupled | 0.5 pF each; bases on a local two-diode level |
| VCSO | in | flat base line | 80 unit bases |
| VBI | in | not used | the port is kept for the top's wiring |
| OUTP, OUTN | out | CML, 50 ohm back-termination | 100 ohm differential and 100 fF a side |

## detector

| Port | Direction | Level | Load |
|---|---|---|---|
| VCC, GND | supply | 2.3-2.7 V | about 2.4 mA at 27 C |
| IP, IN | in | ilfd1's DP/DN, any DC level, 140-330 mVpp differential at 30 GHz | 75 fF MIM and 4 fF each, 50 kohm to ground |
| VCS | in | PTAT base line | 20 unit bases |
| VCSO | in | flat base line | 3 unit bases |
| DET | out | VCC - 1.25 V with the ring stopped, about VCC - 0.9 V running | 1 Mohm in parallel with 10 pF; 10 kohm pull-down inside |

DET falls with a time constant of about 100 ns (10 kohm into 10 pF) when the ring stops, which
a tester must allow for.
