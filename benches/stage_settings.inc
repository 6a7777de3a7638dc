* Solver, tolerances and step cap of every transient bench of the stage
* (CI budget note, Simulation settings). stage_steps is the least number of
* time steps a clock period that the step cap forces, 0 for no cap. Without a
* cap a deck gives TMAX equal to its stop time, because without TMAX ngspice
* caps the step at TSTEP.
.options sparse bypass=1 trtol=7
.csparam stage_steps=0
