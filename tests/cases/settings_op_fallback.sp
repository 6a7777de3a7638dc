Ideal integrator without an initial condition: no DC operating point
vin in 0 sin(0 0.1 1meg)
g1 0 x in 0 50u
c1 x 0 2.2p
.options sparse trtol=7 bypass=0
.control
tran 1n 2u 0 1n
rusage everything
.endc
.end
