* flat netlist lines around the held node, for the sampler bench's plate search
r.xdut.xsampler.x1.r1 xdut.vh xdut.xsampler.x1.1 r=55m
c.xdut.xsampler.x1.c1 xdut.xsampler.x1.1 0 flatmodel0 l=51.64 w=51.64 scale=1
r.xdut.xsampler.x36.r1 xdut.t985 xdut.xsampler.x36.1 r=55m
c.xdut.xsampler.x36.c1 xdut.xsampler.x36.1 0 flatmodel1 l=25.82 w=25.82 scale=1
r.xdut.xsampler.x7.r1 xdut.xsampler.plate3 xdut.xsampler.x7.1 r=55m
c.xdut.xsampler.x7.c1 xdut.xsampler.x7.1 0 flatmodel0 l=51.64 w=51.64 scale=1
r.xdut.xbias.xr1.r1 xdut.vh xdut.xbias.s r=2meg
