# ONARD blocks and their interfaces

One leaf cell a file under `cells/`; the top `cells/onard.spice` wires them and is not itself a
signoff cell. Every cell is hand-written SPICE for ngspice 45 with the kit's devices only
(npn13G2, rppd, cap_cmim, cparasitic for wire loads, sg13_hv_nmos / sg13_hv_pmos where a MOS
sees more than 1.3 V, with as/ad/ps/pd given). No ideal source, switch or controlled source
inside or between the blocks. No m= on an own subcircuit: repeat the instance.

## Bias conventions

- **VCS** (PTAT, from ptat): the base line of the tail current sources. A *unit source* is one
  `npn13G2 Nx=1` with its emitter to GND through `rppd w=1u l=3.6u` (about 1.0 kohm): it
  carries 100 uA at 27 C, proportional to absolute temperature. A source of k units is
  `npn13G2 Nx=k` with `rppd w=k*1u l=3.6u` (k up to 10), or repeated instances.
- **VCSO** (temperature-flat, from ptat): the same unit definition, 100 uA flat over
  temperature. Feeds predrv and outdrv only.
- **VBI** (from ptat): DC level of the injection bases, about 1.48 V, flat over supply and
  temperature, from a shunt regulator (a follower cannot make 1.5 V at 2.3 V and -40 C).
  The injection bases need [1.28, 1.82] V at 2.3 V and -40 C.
- Both bias lines are driven by beta-helper followers inside ptat; a block only hangs bases on
  them.

## Ports

| cell | ports (in order) |
|---|---|
| ptat | VCC GND VCS VCSO VBI |
| inbias | VCC GND VBI INP INN TEST FB2 FB1 FB0 BN2 BN1 BN0 |
| ilfd1 | VCC GND INP INN VCS BN2 BN1 BN0 OP ON DP DN |
| ilfd2, ilfd3, ilfd4 | VCC GND IP IN VCS OP ON |
| predrv | VCC GND IP IN VCSO OP ON |
| outdrv | VCC GND IP IN VCSO OUTP OUTN |
| detector | VCC GND IP IN VCS DET |
| onard (top) | VCC GND INP INN OUTP OUTN TEST FB2 FB1 FB0 DET |

- BN2..BN0 are the band lines, active low, made from FB2..FB0 in inbias by HV CMOS inverters;
  FB2..FB0 are CMOS 0 / VCC inputs, static, pulled down inside. A low BN line turns on the HV
  PMOS capacitors (1:2:4) on the first ring's collectors: code 0 (all off) is the fastest,
  code 7 the slowest; the bias lines are not banded (the ring's f0 does not follow its current).
- TEST high ties INP and INN together at VBI through an HV transmission gate inside inbias
  (the NMOS alone has too little gate drive at 2.3 V); TEST is pulled down inside.
- OP/ON of each ring are its emitter-follower outputs to the next stage; ilfd1 has a second
  follower pair DP/DN on its other ring phase for the detector.
- DET drives 1 Mohm in parallel with 10 pF.
