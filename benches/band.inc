* BAND CODE OF THE CORNER'S DIE
* The production rule's pick for each die (runs/band, schematic); the corner's die parameter
* arrives after these lines and a --at band=N sweep after that, so the last value given wins.
.param die=0
.param band={die < -0.5 ? 0 : (die > 0.5 ? 7 : 3)}
