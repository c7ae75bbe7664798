* FIRST STAGE AS THE TOP LOADS IT
* ilfd2, the detector and the top's route estimates load ring 1 as in cells/onard.spice; the
* input comes through the bench's input network. The deck defines the parameter kick.
xin inp inn padp padn input_net
xbias vcc 0 vcs vcso vbi ptat
xinb vcc 0 vbi inp inn ijp ijn test fb2 fb1 fb0 bn2 bn1 bn0 inbias
x1 vcc 0 ijp ijn vcs bn2 bn1 bn0 o1p o1n d1p d1n ilfd1
x2 vcc 0 o1p o1n vcs vbi bn2 bn1 o2p o2n ilfd2
xdet vcc 0 d1p d1n vcs vcso det detector
xw1 o1p 0 cparasitic c=10f
xw2 o1n 0 cparasitic c=10f
xw3 d1p 0 cparasitic c=5f
xw4 d1n 0 cparasitic c=5f
ik1 x1.a1 x1.a2 pulse(0 {kick*200u} 0 1p 1p 5p)
