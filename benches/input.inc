* ONARD bench input network (bench only, not part of the IP).
* A 100 ohm differential source (50 ohm per side) with sine drive of {vsrc} volts differential
* peak-to-peak at {fin}, DC-blocked, into the lumped pad (40 fF to ground and 2 ohm series, per
* side) and the input coil, 235 pH across the two pads with Q = 10 at 60 GHz (series 8.9 ohm):
* it tunes out the pads' 20 fF differential and the core's input near 60 GHz.
* {rsrc} is the source resistance per side: 50 normally, 1e12 for an open input.
* Pad nodes (where the specification's amplitudes stand): padp, padn. Core side: INP, INN.
.subckt input_net INP INN padp padn
vsp sp 0 dc 0 sin(0 {vsrc/4} {fin} 0 0 0)
vsn sn 0 dc 0 sin(0 {-vsrc/4} {fin} 0 0 0)
rsp sp s1p {rsrc}
rsn sn s1n {rsrc}
cbp s1p padp 10p
cbn s1n padn 10p
cpp padp 0 40f
cpn padn 0 40f
rpp padp INP 2
rpn padn INN 2
lco padp lcm 235p
rco lcm padn 8.9
.ends input_net
