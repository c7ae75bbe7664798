* RING START
* Each ring of the whole chip (instance xdut) starts from its operating point with a 5 ps current
* kick across its first pair. A noiseless transient stays balanced without it, and an .ic seed
* left ring 1's collectors 0.2 V off their level, which every coupling network then had to
* settle. The deck defines the parameter kick (1, or 0 for no kick).
ik1 xdut.x1.a1 xdut.x1.a2 pulse(0 {kick*200u} 0 1p 1p 5p)
ik2 xdut.x2.a1 xdut.x2.a2 pulse(0 {kick*100u} 0 1p 1p 5p)
ik3 xdut.x3.a1 xdut.x3.a2 pulse(0 {kick*50u} 0 1p 1p 5p)
ik4 xdut.x4.a1 xdut.x4.a2 pulse(0 {kick*50u} 0 1p 1p 5p)
