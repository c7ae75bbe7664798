* BAND CODE OF THE CORNER'S DIE
* The production rule's pick for each die at the tester's conditions (benches/trim.py, ilfd1 extracted).
* The corner's die arrives after these lines and a --at band=N sweep after that, so the last
* value given wins.
.param die=0
.param band={die < -0.5 ? 7 : (die > 0.5 ? 3 : 5)}
