* BENCH INPUT NETWORK
* A 100 ohm differential source ({vsrc} V differential peak-to-peak at {fin}, {rsrc} per side:
* 50 normally, 1e12 for an open input), the lumped pad (40 fF and 2 ohm a side) and the coil
* across the pads. Pad nodes padp, padn are where the pad amplitude is read.
* The source is DC-blocked.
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

* COIL
* 235 pH with Q = 10 at 60 GHz (8.9 ohm in series) tunes out the pads' 20 fF differential and
* the core's input behind the coupling capacitors near 60 GHz.
lco padp lcm 235p
rco lcm padn 8.9
.ends input_net
