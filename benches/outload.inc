* ONARD output load (bench only): 100 ohm differential (one kit rppd, w=3u l=0.89u) with
* 100 fF per side, for the decks that instantiate the whole chip.
xrl outp outn 0 rppd w=3u l=0.89u
clp outp 0 100f
cln outn 0 100f
